VERSION 5.8 ;
MACRO bias_n
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 68.68 BY 50.27 ;
    PIN ibias
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.33 32.17 64.35 32.57 ;
        END
    END ibias
    PIN tail
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.53 20.9 65.15 21.3 ;
        END
    END tail
    PIN vbp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.73 2.73 65.95 3.13 ;
        END
    END vbp
    PIN vcp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.93 18.5 66.75 18.9 ;
        END
    END vcp
    PIN tr
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.13 17.7 67.55 18.1 ;
        END
    END tr
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.28 21.7 68.4 22.1 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.03 0.03 68.65 50.24 ;
        LAYER Metal2 ;
            RECT 0.135 1.13 68.545 49.14 ;
        LAYER Metal3 ;
            RECT 1.13 1.13 67.55 49.14 ;
    END
END bias_n
END LIBRARY

