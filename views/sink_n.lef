VERSION 5.8 ;
MACRO sink_n
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 63 BY 47.87 ;
    PIN cmc
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.53 14 59.47 14.4 ;
        END
    END cmc
    PIN vbn_ref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.73 30.57 60.27 30.97 ;
        END
    END vbn_ref
    PIN sp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.93 2.73 31.045 3.13 ;
        END
    END sp
    PIN sn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 31.955 2.73 61.07 3.13 ;
        END
    END sn
    PIN zr
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.13 16.9 61.87 17.3 ;
        END
    END zr
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.28 19.3 62.72 19.7 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.03 0.03 62.97 47.84 ;
        LAYER Metal2 ;
            RECT 0.135 1.93 62.865 45.94 ;
        LAYER Metal3 ;
            RECT 1.13 1.93 61.87 45.94 ;
    END
END sink_n
END LIBRARY

