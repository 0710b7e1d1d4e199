VERSION 5.8 ;
MACRO src_p_ring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 48.92 BY 37.7 ;
    PIN vbp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.34 18.25 43.58 18.65 ;
                RECT 5.34 31.96 43.58 32.36 ;
        END
    END vbp
    PIN xp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.34 6.94 24.005 7.34 ;
                RECT 5.34 20.65 24.005 21.05 ;
        END
    END xp
    PIN xn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 24.915 6.94 43.58 7.34 ;
                RECT 24.915 20.65 43.58 21.05 ;
        END
    END xn
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 4.24 4.24 44.68 4.74 ;
                RECT 0.62 0.62 48.3 1.12 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.62 1.12 48.3 37.08 ;
        LAYER Metal2 ;
            RECT 4.345 5.34 44.575 21.05 ;
        LAYER Metal3 ;
            RECT 5.34 6.14 43.58 32.36 ;
    END
END src_p_ring
END LIBRARY

