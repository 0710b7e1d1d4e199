VERSION 5.8 ;
MACRO pair_p
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 36.88 BY 17.55 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 7.905 2.52 31.355 2.92 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 11.185 1.72 28.075 2.12 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.715 14.63 30.165 15.03 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.995 15.43 26.885 15.83 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.525 3.32 28.975 3.72 ;
        END
    END s
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 0.62 0.62 36.26 1.12 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.62 0.87 36.26 16.93 ;
    END
END pair_p
END LIBRARY

