VERSION 5.8 ;
MACRO pair_in_ring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 89.18 BY 32.54 ;
    PIN inp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.66 14.87 44.135 15.27 ;
                RECT 2.66 28.68 44.135 29.08 ;
        END
    END inp
    PIN inn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 45.045 14.87 86.52 15.27 ;
                RECT 45.045 28.68 86.52 29.08 ;
        END
    END inn
    PIN xp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.66 4.26 44.135 4.66 ;
                RECT 2.66 18.07 44.135 18.47 ;
        END
    END xp
    PIN xn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 45.045 4.26 86.52 4.66 ;
                RECT 45.045 18.07 86.52 18.47 ;
        END
    END xn
    PIN tail
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.66 5.06 86.52 5.46 ;
                RECT 2.66 18.87 86.52 19.27 ;
        END
    END tail
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 1.56 1.56 87.62 2.06 ;
                RECT 0.03 0.03 89.15 0.53 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.03 0.53 89.15 32.51 ;
        LAYER Metal2 ;
            RECT 1.665 2.66 87.515 29.88 ;
        LAYER Metal3 ;
            RECT 2.66 3.46 86.52 29.88 ;
    END
END pair_in_ring
END LIBRARY

