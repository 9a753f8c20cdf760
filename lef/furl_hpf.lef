# furl_hpf: written by `furl build` from its description
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO furl_hpf
    CLASS BLOCK  ;
    FOREIGN furl_hpf 0 0 ;
    ORIGIN 0 0 ;
    SIZE 288.48 BY 238.51 ;
    PIN in
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0  ;
        ANTENNADIFFAREA 0  ;
        PORT
            LAYER met3 ;
                RECT 0 103.4 2 104 ;
        END
    END in
    PIN out
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0  ;
        ANTENNADIFFAREA 1.224  ;
        PORT
            LAYER met3 ;
                RECT 286.48 21.9 288.48 22.3 ;
        END
    END out
    PIN ref
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0  ;
        ANTENNADIFFAREA 1.224  ;
        PORT
            LAYER met3 ;
                RECT 286.48 20.54 288.48 20.94 ;
        END
    END ref
    PIN vcm
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 40  ;
        ANTENNADIFFAREA 0  ;
        PORT
            LAYER met3 ;
                RECT 286.48 23.26 288.48 23.66 ;
        END
    END vcm
    PIN ibias
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 494.76  ;
        ANTENNADIFFAREA 4.536  ;
        PORT
            LAYER met4 ;
                RECT 108.82 0 109.22 2 ;
        END
    END ibias
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met4 ;
                RECT 270.74 0 271.14 2 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met3 ;
                RECT 0 19.18 2 19.58 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0 0 288.48 238.51 ;
        LAYER mcon ;
            RECT 0 0 288.48 238.51 ;
        LAYER met1 ;
            RECT 0 0 288.48 238.51 ;
        LAYER via ;
            RECT 0 0 288.48 238.51 ;
        LAYER met2 ;
            RECT 0 0 288.48 238.51 ;
        LAYER via2 ;
            RECT 0 0 288.48 238.51 ;
        LAYER met3 ;
            RECT 0 0 288.48 18.88 ;
            RECT 0 19.88 288.48 20.24 ;
            RECT 2.3 18.88 288.48 19.88 ;
            RECT 0 21.24 288.48 21.6 ;
            RECT 0 20.24 286.18 21.24 ;
            RECT 0 22.6 288.48 22.96 ;
            RECT 0 23.96 288.48 103.1 ;
            RECT 0 22.96 286.18 23.96 ;
            RECT 0 21.6 286.18 22.6 ;
            RECT 0 104.3 288.48 238.51 ;
            RECT 2.3 103.1 288.48 104.3 ;
            RECT 286.18 23.26 286.48 23.66 ;
            RECT 2 19.22 2.17 19.54 ;
            RECT 2 103.4 2.3 104 ;
            RECT 286.18 21.9 286.48 22.3 ;
            RECT 286.31 20.58 286.48 20.9 ;
        LAYER via3 ;
            RECT 0 0 288.48 238.51 ;
        LAYER met4 ;
            RECT 0 2.3 288.48 238.51 ;
            RECT 0 0 108.52 2.3 ;
            RECT 109.52 0 270.44 2.3 ;
            RECT 271.44 0 288.48 2.3 ;
            RECT 271.14 0.865 271.275 1.195 ;
            RECT 271.14 0.83 271.31 1.23 ;
            RECT 108.82 2 109.22 2.3 ;
        LAYER via4 ;
            RECT 0 0 288.48 238.51 ;
        LAYER met5 ;
            RECT 0 0 288.48 238.51 ;
    END
END furl_hpf
END LIBRARY

