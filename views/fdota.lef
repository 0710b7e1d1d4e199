VERSION 5.8 ;
MACRO fdota
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 95.18 BY 445.73 ;
    PIN inp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0 267.79 1 268.79 ;
        END
    END inp
    PIN inn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 94.18 267.79 95.18 268.79 ;
        END
    END inn
    PIN outp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0 161.6 1 162.6 ;
        END
    END outp
    PIN outn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 94.18 161.6 95.18 162.6 ;
        END
    END outn
    PIN ibias
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 31.09 0 32.09 1 ;
        END
    END ibias
    PIN trim[4]
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 35.09 0 36.09 1 ;
        END
    END trim[4]
    PIN trim[3]
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 39.09 0 40.09 1 ;
        END
    END trim[3]
    PIN phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 43.09 0 44.09 1 ;
        END
    END phi1
    PIN vcm
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 47.09 0 48.09 1 ;
        END
    END vcm
    PIN phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 51.09 0 52.09 1 ;
        END
    END phi2
    PIN trim[2]
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 55.09 0 56.09 1 ;
        END
    END trim[2]
    PIN trim[1]
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 59.09 0 60.09 1 ;
        END
    END trim[1]
    PIN trim[0]
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 63.09 0 64.09 1 ;
        END
    END trim[0]
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal5 ;
                RECT 0 444.06 95.18 445.73 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal5 ;
                RECT 0 0 95.18 1.67 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 1.5 0.62 93.68 445.11 ;
        LAYER Metal2 ;
            RECT 4.665 0.67 90.515 445.06 ;
        LAYER Metal3 ;
            RECT 5.66 0.67 89.52 445.06 ;
        LAYER Metal4 ;
            RECT 7.39 0.67 87.79 445.06 ;
        LAYER Metal5 ;
            RECT 0 0 95.18 445.73 ;
        LAYER TopMetal1 ;
            RECT 7.695 37.015 87.485 101.225 ;
    END
END fdota
END LIBRARY

