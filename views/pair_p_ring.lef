VERSION 5.8 ;
MACRO pair_p_ring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 44.12 BY 24.79 ;
    PIN da
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 11.525 6.14 34.975 6.54 ;
        END
    END da
    PIN db
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.805 5.34 31.695 5.74 ;
        END
    END db
    PIN ga
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 10.335 18.25 33.785 18.65 ;
        END
    END ga
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 13.615 19.05 30.505 19.45 ;
        END
    END gb
    PIN s
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 9.145 6.94 32.595 7.34 ;
        END
    END s
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal1 ;
                RECT 4.24 4.24 39.88 4.74 ;
                RECT 0.62 0.62 43.5 1.12 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.62 1.12 43.5 24.17 ;
    END
END pair_p_ring
END LIBRARY

