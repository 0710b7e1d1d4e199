VERSION 5.8 ;
MACRO casc_p
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 35.04 BY 30.04 ;
    PIN vcp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.92 13.77 30.12 14.17 ;
        END
    END vcp
    PIN outp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.12 5.72 17.065 6.12 ;
        END
    END outp
    PIN outn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 17.975 5.72 30.92 6.12 ;
        END
    END outn
    PIN xp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.32 4.12 17.065 4.52 ;
        END
    END xp
    PIN xn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 17.975 4.12 31.72 4.52 ;
        END
    END xn
    PIN vbn_ref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.52 2.52 32.52 2.92 ;
        END
    END vbn_ref
    PIN xr
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.72 1.72 33.32 2.12 ;
        END
    END xr
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.87 6.52 34.17 6.92 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.62 0.62 34.42 29.42 ;
        LAYER Metal2 ;
            RECT 0.725 3.32 34.315 28.32 ;
        LAYER Metal3 ;
            RECT 1.72 1.72 33.32 28.32 ;
    END
END casc_p
END LIBRARY

