VERSION 5.8 ;
MACRO pair_in_ring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 28.06 BY 17.93 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.495 3.46 22.945 3.86 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 8.775 2.66 20.665 3.06 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.805 14.07 22.255 14.47 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 8.085 14.87 19.975 15.27 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.115 4.26 21.565 4.66 ;
        END
    END s
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal1 ;
                RECT 1.56 1.56 26.5 2.06 ;
                RECT 0.03 0.03 28.03 0.53 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.03 0.53 28.03 17.9 ;
    END
END pair_in_ring
END LIBRARY

