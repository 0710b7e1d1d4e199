VERSION 5.8 ;
MACRO cmfb_caps
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 81.14 BY 65.56 ;
    PIN c0_top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0 36.18 16.735 36.58 ;
        END
    END c0_top
    PIN c0_bot
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0 33.78 15.935 34.18 ;
        END
    END c0_bot
    PIN c1_top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0 31.38 15.135 31.78 ;
        END
    END c1_top
    PIN c1_bot
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0 28.98 14.335 29.38 ;
        END
    END c1_bot
    PIN c2_top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 66.005 31.38 81.14 31.78 ;
        END
    END c2_top
    PIN c2_bot
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 66.805 28.98 81.14 29.38 ;
        END
    END c2_bot
    PIN c3_top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 64.405 36.18 81.14 36.58 ;
        END
    END c3_top
    PIN c3_bot
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 65.205 33.78 81.14 34.18 ;
        END
    END c3_bot
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 39.97 2.97 41.17 3.37 ;
        END
    END vss
    OBS
        LAYER Metal2 ;
            RECT 13.735 28.18 67.405 37.38 ;
        LAYER Metal3 ;
            RECT 13.835 2.97 67.305 37.38 ;
        LAYER Metal4 ;
            RECT 18.135 2.97 63.005 37.38 ;
        LAYER Metal5 ;
            RECT 0 0 81.14 65.56 ;
        LAYER TopMetal1 ;
            RECT 0.675 0.675 80.465 64.885 ;
    END
END cmfb_caps
END LIBRARY

