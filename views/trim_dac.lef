VERSION 5.8 ;
MACRO trim_dac
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 84.32 BY 59.49 ;
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.52 34.27 77.8 34.67 ;
        END
    END g
    PIN d0
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.72 28.82 78.6 29.22 ;
        END
    END d0
    PIN d1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.92 4.92 79.4 5.32 ;
        END
    END d1
    PIN d2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.12 15.67 80.2 16.07 ;
        END
    END d2
    PIN d3
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.32 14.87 81 15.27 ;
        END
    END d3
    PIN d4
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.52 25.62 81.8 26.02 ;
        END
    END d4
    PIN d5
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.72 24.82 82.6 25.22 ;
        END
    END d5
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.87 30.42 83.45 30.82 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.62 0.62 83.7 58.87 ;
        LAYER Metal2 ;
            RECT 0.725 1.72 83.595 57.77 ;
        LAYER Metal3 ;
            RECT 1.72 1.72 82.6 57.77 ;
    END
END trim_dac
END LIBRARY

