VERSION 5.8 ;
MACRO cmfb_caps
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 81.195 BY 65.59 ;
    PIN c0_top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0 36.195 16.745 36.595 ;
        END
    END c0_top
    PIN c0_bot
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0 33.795 15.945 34.195 ;
        END
    END c0_bot
    PIN c1_top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0 31.395 15.145 31.795 ;
        END
    END c1_top
    PIN c1_bot
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0 28.995 14.345 29.395 ;
        END
    END c1_bot
    PIN c2_top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 66.05 31.395 81.195 31.795 ;
        END
    END c2_top
    PIN c2_bot
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 66.85 28.995 81.195 29.395 ;
        END
    END c2_bot
    PIN c3_top
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 64.45 36.195 81.195 36.595 ;
        END
    END c3_top
    PIN c3_bot
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 65.25 33.795 81.195 34.195 ;
        END
    END c3_bot
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 39.995 2.97 41.2 3.37 ;
        END
    END vss
    OBS
        LAYER Metal2 ;
            RECT 13.745 28.195 67.45 37.395 ;
        LAYER Metal3 ;
            RECT 13.845 2.97 67.35 37.395 ;
        LAYER Metal4 ;
            RECT 18.145 2.97 63.05 37.395 ;
        LAYER Metal5 ;
            RECT 0 0 81.195 65.59 ;
        LAYER TopMetal1 ;
            RECT 0.675 0.675 80.515 64.91 ;
    END
END cmfb_caps
END LIBRARY

