VERSION 5.8 ;
MACRO src_p
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 41.68 BY 30.46 ;
    PIN vbp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.72 14.63 39.96 15.03 ;
                RECT 1.72 28.34 39.96 28.74 ;
        END
    END vbp
    PIN xp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.72 3.32 20.385 3.72 ;
                RECT 1.72 17.03 20.385 17.43 ;
        END
    END xp
    PIN xn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 21.295 3.32 39.96 3.72 ;
                RECT 21.295 17.03 39.96 17.43 ;
        END
    END xn
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.62 0.62 41.06 1.12 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.62 1.12 41.06 29.84 ;
        LAYER Metal2 ;
            RECT 0.725 1.72 40.955 17.43 ;
        LAYER Metal3 ;
            RECT 1.72 2.52 39.96 28.74 ;
    END
END src_p
END LIBRARY

