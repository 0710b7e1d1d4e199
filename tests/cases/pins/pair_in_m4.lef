VERSION 5.8 ;
MACRO pair_in
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 25 BY 14.87 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.965 1.93 21.415 2.33 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.245 1.13 19.135 1.53 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.275 12.54 20.725 12.94 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.555 13.34 18.445 13.74 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.585 2.73 20.035 3.13 ;
        END
    END s
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 0.03 0.03 24.97 0.53 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.03 0.28 24.97 14.84 ;
    END
END pair_in
END LIBRARY

