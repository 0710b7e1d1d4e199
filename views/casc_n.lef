VERSION 5.8 ;
MACRO casc_n
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 33.16 BY 24.38 ;
    PIN vcn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.33 10.94 28.83 11.34 ;
        END
    END vcn
    PIN outp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.53 5.13 16.125 5.53 ;
        END
    END outp
    PIN outn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 17.035 5.13 29.63 5.53 ;
        END
    END outn
    PIN sp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.73 3.53 16.125 3.93 ;
        END
    END sp
    PIN sn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 17.035 3.53 30.43 3.93 ;
        END
    END sn
    PIN vbn_ref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.93 1.93 31.23 2.33 ;
        END
    END vbn_ref
    PIN zr
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.13 1.13 32.03 1.53 ;
        END
    END zr
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.28 5.93 32.88 6.33 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.03 0.03 33.13 24.35 ;
        LAYER Metal2 ;
            RECT 0.135 2.73 33.025 23.25 ;
        LAYER Metal3 ;
            RECT 1.13 1.13 32.03 23.25 ;
    END
END casc_n
END LIBRARY

