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
                RECT 0 103.4 1 104 ;
        END
    END in
    PIN out
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0  ;
        ANTENNADIFFAREA 1.224  ;
        PORT
            LAYER met3 ;
                RECT 287.48 21.9 288.48 22.3 ;
        END
    END out
    PIN ref
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0  ;
        ANTENNADIFFAREA 1.224  ;
        PORT
            LAYER met3 ;
                RECT 287.48 20.54 288.48 20.94 ;
        END
    END ref
    PIN vcm
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 40  ;
        ANTENNADIFFAREA 0  ;
        PORT
            LAYER met3 ;
                RECT 287.48 23.26 288.48 23.66 ;
        END
    END vcm
    PIN ibias
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 494.76  ;
        ANTENNADIFFAREA 4.536  ;
        PORT
            LAYER met4 ;
                RECT 108.82 0 109.22 1 ;
        END
    END ibias
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met4 ;
                RECT 270.74 0 271.14 1 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met3 ;
                RECT 0 19.18 1 19.58 ;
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
            RECT 0 0 288.48 18.78 ;
            RECT 0 19.98 288.48 20.14 ;
            RECT 1.4 18.78 288.48 19.98 ;
            RECT 0 21.34 288.48 21.5 ;
            RECT 0 20.14 287.08 21.34 ;
            RECT 0 22.7 288.48 22.86 ;
            RECT 0 24.06 288.48 103 ;
            RECT 0 22.86 287.08 24.06 ;
            RECT 0 21.5 287.08 22.7 ;
            RECT 0 104.4 288.48 238.51 ;
            RECT 1.4 103 288.48 104.4 ;
            RECT 287.08 23.26 287.48 23.66 ;
            RECT 1 19.18 1.4 19.58 ;
            RECT 1 103.4 1.4 104 ;
            RECT 287.08 21.9 287.48 22.3 ;
            RECT 287.08 20.54 287.48 20.94 ;
        LAYER via3 ;
            RECT 0 0 288.48 238.51 ;
        LAYER met4 ;
            RECT 0 1.4 288.48 238.51 ;
            RECT 0 0 108.42 1.4 ;
            RECT 109.62 0 270.34 1.4 ;
            RECT 271.54 0 288.48 1.4 ;
            RECT 270.74 1 271.14 1.4 ;
            RECT 108.82 1 109.22 1.4 ;
        LAYER via4 ;
            RECT 0 0 288.48 238.51 ;
        LAYER met5 ;
            RECT 0 0 288.48 238.51 ;
    END
END furl_hpf
END LIBRARY

