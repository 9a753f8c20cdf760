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
    SIZE 197.535 BY 52.01 ;
    PIN ibias
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 96  ;
        ANTENNADIFFAREA 0.72  ;
        PORT
            LAYER met4 ;
                RECT 110.66 0 111.06 2 ;
        END
    END ibias
    PIN clk
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0  ;
        ANTENNADIFFAREA 0.72  ;
        PORT
            LAYER met4 ;
                RECT 147.46 50.01 147.86 52.01 ;
        END
    END clk
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met4 ;
                RECT 166.78 50.01 167.18 52.01 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met4 ;
                RECT 167.7 0 168.1 2 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0 0 197.535 52.01 ;
        LAYER mcon ;
            RECT 0 0 197.535 52.01 ;
        LAYER met1 ;
            RECT 0 0 197.535 52.01 ;
        LAYER via ;
            RECT 0 0 197.535 52.01 ;
        LAYER met2 ;
            RECT 0 0 197.535 52.01 ;
        LAYER via2 ;
            RECT 0 0 197.535 52.01 ;
        LAYER met3 ;
            RECT 0 0 197.535 52.01 ;
        LAYER via3 ;
            RECT 0 0 197.535 52.01 ;
        LAYER met4 ;
            RECT 0 2.3 197.535 49.71 ;
            RECT 0 49.71 147.16 52.01 ;
            RECT 148.16 49.71 166.48 52.01 ;
            RECT 167.48 49.71 197.535 52.01 ;
            RECT 0 0 110.36 2.3 ;
            RECT 111.36 0 167.4 2.3 ;
            RECT 168.4 0 197.535 2.3 ;
            RECT 147.86 50.845 147.91 51.175 ;
            RECT 147.86 50.81 147.945 51.21 ;
            RECT 110.635 0.835 110.66 1.165 ;
            RECT 110.6 0.8 110.66 1.2 ;
            RECT 167.18 50.845 167.48 51.175 ;
            RECT 167.18 50.81 167.48 51.21 ;
            RECT 168.155 0.835 168.4 1.165 ;
            RECT 168.1 0.8 168.4 1.2 ;
        LAYER via4 ;
            RECT 0 0 197.535 52.01 ;
        LAYER met5 ;
            RECT 0 0 197.535 52.01 ;
    END
END furl_relax_osc
END LIBRARY

