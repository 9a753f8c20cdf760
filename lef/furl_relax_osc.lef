# furl_relax_osc: written by `furl build` from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO furl_relax_osc
    CLASS BLOCK  ;
    FOREIGN furl_relax_osc 0 0 ;
    ORIGIN 0 0 ;
    SIZE 197.535 BY 52.11 ;
    PIN ibias
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 96  ;
        ANTENNADIFFAREA 0.72  ;
        PORT
            LAYER met4 ;
                RECT 110.66 0 111.06 1 ;
        END
    END ibias
    PIN clk
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0  ;
        ANTENNADIFFAREA 0.72  ;
        PORT
            LAYER met4 ;
                RECT 147.46 51.11 147.86 52.11 ;
        END
    END clk
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met4 ;
                RECT 166.78 51.11 167.18 52.11 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met4 ;
                RECT 167.7 0 168.1 1 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0 0 197.535 52.11 ;
        LAYER mcon ;
            RECT 0 0 197.535 52.11 ;
        LAYER met1 ;
            RECT 0 0 197.535 52.11 ;
        LAYER via ;
            RECT 0 0 197.535 52.11 ;
        LAYER met2 ;
            RECT 0 0 197.535 52.11 ;
        LAYER via2 ;
            RECT 0 0 197.535 52.11 ;
        LAYER met3 ;
            RECT 0 0 197.535 52.11 ;
        LAYER via3 ;
            RECT 0 0 197.535 52.11 ;
        LAYER met4 ;
            RECT 0 1.4 197.535 50.71 ;
            RECT 0 50.71 147.06 52.11 ;
            RECT 148.26 50.71 166.38 52.11 ;
            RECT 167.58 50.71 197.535 52.11 ;
            RECT 0 0 110.26 1.4 ;
            RECT 111.46 0 167.3 1.4 ;
            RECT 168.5 0 197.535 1.4 ;
            RECT 147.46 50.71 147.86 51.11 ;
            RECT 110.66 1 111.06 1.4 ;
            RECT 166.78 50.71 167.18 51.11 ;
            RECT 167.7 1 168.1 1.4 ;
        LAYER via4 ;
            RECT 0 0 197.535 52.11 ;
        LAYER met5 ;
            RECT 0 0 197.535 52.11 ;
    END
END furl_relax_osc
END LIBRARY

