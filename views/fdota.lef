VERSION 5.8 ;
MACRO fdota
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 94.18 BY 416.09 ;
    PIN inp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0 249.13 1 250.13 ;
        END
    END inp
    PIN inn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 93.18 249.13 94.18 250.13 ;
        END
    END inn
    PIN outp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0 144.14 1 145.14 ;
        END
    END outp
    PIN outn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 93.18 144.14 94.18 145.14 ;
        END
    END outn
    PIN ibias
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 30.59 0 31.59 1 ;
        END
    END ibias
    PIN trim[4]
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 34.59 0 35.59 1 ;
        END
    END trim[4]
    PIN trim[3]
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 38.59 0 39.59 1 ;
        END
    END trim[3]
    PIN phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 42.59 0 43.59 1 ;
        END
    END phi1
    PIN vcm
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 46.59 0 47.59 1 ;
        END
    END vcm
    PIN phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 50.59 0 51.59 1 ;
        END
    END phi2
    PIN trim[2]
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 54.59 0 55.59 1 ;
        END
    END trim[2]
    PIN trim[1]
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 58.59 0 59.59 1 ;
        END
    END trim[1]
    PIN trim[0]
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal4 ;
                RECT 62.59 0 63.59 1 ;
        END
    END trim[0]
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal5 ;
                RECT 0 414.42 94.18 416.09 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal5 ;
                RECT 0 0 94.18 1.67 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 1.5 0.62 92.68 415.47 ;
        LAYER Metal2 ;
            RECT 4.165 0.67 90.015 415.42 ;
        LAYER Metal3 ;
            RECT 5.16 0.67 89.02 415.42 ;
        LAYER Metal4 ;
            RECT 6.89 0.67 87.29 415.42 ;
        LAYER Metal5 ;
            RECT 0 0 94.18 416.09 ;
        LAYER TopMetal1 ;
            RECT 7.195 20.355 86.985 84.565 ;
    END
END fdota
END LIBRARY

