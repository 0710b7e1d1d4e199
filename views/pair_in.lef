VERSION 5.8 ;
MACRO pair_in
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 86.12 BY 29.48 ;
    PIN inp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.13 13.34 42.605 13.74 ;
                RECT 1.13 27.15 42.605 27.55 ;
        END
    END inp
    PIN inn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 43.515 13.34 84.99 13.74 ;
                RECT 43.515 27.15 84.99 27.55 ;
        END
    END inn
    PIN xp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.13 2.73 42.605 3.13 ;
                RECT 1.13 16.54 42.605 16.94 ;
        END
    END xp
    PIN xn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 43.515 2.73 84.99 3.13 ;
                RECT 43.515 16.54 84.99 16.94 ;
        END
    END xn
    PIN tail
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.13 3.53 84.99 3.93 ;
                RECT 1.13 17.34 84.99 17.74 ;
        END
    END tail
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.03 0.03 86.09 0.53 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.03 0.53 86.09 29.45 ;
        LAYER Metal2 ;
            RECT 0.135 1.13 85.985 28.35 ;
        LAYER Metal3 ;
            RECT 1.13 1.93 84.99 28.35 ;
    END
END pair_in
END LIBRARY

