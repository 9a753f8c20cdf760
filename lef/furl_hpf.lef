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
    SIZE 288.48 BY 237.42 ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0 102.35 4.38 102.95 ;
        END
    END in
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 285.5 21.17 288.48 21.57 ;
        END
    END out
    PIN ref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 286.5 209.235 288.48 210.435 ;
        END
    END ref
    PIN vcm
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 265.57 22.17 288.48 22.57 ;
        END
    END vcm
    PIN ibias
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 108.46 0 108.86 7.14 ;
        END
    END ibias
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met3 ;
                RECT 270.91 0 271.31 0.43 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met4 ;
                RECT 0 18.695 2.28 19.295 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 39.415 5.36 39.745 6.71 ;
            RECT 51.175 5.36 51.505 6.71 ;
            RECT 39.76 6.975 51.16 7.305 ;
            RECT 51.935 5.36 52.265 6.71 ;
            RECT 63.695 5.36 64.025 6.71 ;
            RECT 52.28 6.975 63.68 7.305 ;
            RECT 64.455 5.36 64.785 6.71 ;
            RECT 76.215 5.36 76.545 6.71 ;
            RECT 64.8 6.975 76.2 7.305 ;
            RECT 76.975 5.36 77.305 6.71 ;
            RECT 88.735 5.36 89.065 6.71 ;
            RECT 77.32 6.975 88.72 7.305 ;
            RECT 89.495 5.36 89.825 6.71 ;
            RECT 101.255 5.36 101.585 6.71 ;
            RECT 89.84 6.975 101.24 7.305 ;
            RECT 102.015 5.36 102.345 6.71 ;
            RECT 113.775 5.36 114.105 6.71 ;
            RECT 102.36 6.975 113.76 7.305 ;
            RECT 114.535 5.36 114.865 6.71 ;
            RECT 126.295 5.36 126.625 6.71 ;
            RECT 114.88 6.975 126.28 7.305 ;
            RECT 127.055 5.36 127.385 6.71 ;
            RECT 138.815 5.36 139.145 6.71 ;
            RECT 127.4 6.975 138.8 7.305 ;
            RECT 139.575 5.36 139.905 6.71 ;
            RECT 151.335 5.36 151.665 6.71 ;
            RECT 139.92 6.975 151.32 7.305 ;
            RECT 152.095 5.36 152.425 6.71 ;
            RECT 163.855 5.36 164.185 6.71 ;
            RECT 152.44 6.975 163.84 7.305 ;
            RECT 164.615 5.36 164.945 6.71 ;
            RECT 176.375 5.36 176.705 6.71 ;
            RECT 164.96 6.975 176.36 7.305 ;
            RECT 39.415 10.73 39.745 12.08 ;
            RECT 51.175 10.73 51.505 12.08 ;
            RECT 39.76 12.345 51.16 12.675 ;
            RECT 51.935 10.73 52.265 12.08 ;
            RECT 63.695 10.73 64.025 12.08 ;
            RECT 52.28 12.345 63.68 12.675 ;
            RECT 64.455 10.73 64.785 12.08 ;
            RECT 76.215 10.73 76.545 12.08 ;
            RECT 64.8 12.345 76.2 12.675 ;
            RECT 76.975 10.73 77.305 12.08 ;
            RECT 88.735 10.73 89.065 12.08 ;
            RECT 77.32 12.345 88.72 12.675 ;
            RECT 89.495 10.73 89.825 12.08 ;
            RECT 101.255 10.73 101.585 12.08 ;
            RECT 89.84 12.345 101.24 12.675 ;
            RECT 102.015 10.73 102.345 12.08 ;
            RECT 113.775 10.73 114.105 12.08 ;
            RECT 102.36 12.345 113.76 12.675 ;
            RECT 114.535 10.73 114.865 12.08 ;
            RECT 126.295 10.73 126.625 12.08 ;
            RECT 114.88 12.345 126.28 12.675 ;
            RECT 127.055 10.73 127.385 12.08 ;
            RECT 138.815 10.73 139.145 12.08 ;
            RECT 127.4 12.345 138.8 12.675 ;
            RECT 139.575 10.73 139.905 12.08 ;
            RECT 151.335 10.73 151.665 12.08 ;
            RECT 139.92 12.345 151.32 12.675 ;
            RECT 152.095 10.73 152.425 12.08 ;
            RECT 163.855 10.73 164.185 12.08 ;
            RECT 152.44 12.345 163.84 12.675 ;
            RECT 164.615 10.73 164.945 12.08 ;
            RECT 176.375 10.73 176.705 12.08 ;
            RECT 164.96 12.345 176.36 12.675 ;
            RECT 177.135 10.73 177.465 12.08 ;
            RECT 188.895 10.73 189.225 12.08 ;
            RECT 177.48 12.345 188.88 12.675 ;
            RECT 189.655 10.73 189.985 12.08 ;
            RECT 201.415 10.73 201.745 12.08 ;
            RECT 190 12.345 201.4 12.675 ;
            RECT 202.175 10.73 202.505 12.08 ;
            RECT 213.935 10.73 214.265 12.08 ;
            RECT 202.52 12.345 213.92 12.675 ;
            RECT 39.415 16.1 39.745 17.45 ;
            RECT 51.175 16.1 51.505 17.45 ;
            RECT 39.76 17.715 51.16 18.045 ;
            RECT 51.935 16.1 52.265 17.45 ;
            RECT 63.695 16.1 64.025 17.45 ;
            RECT 52.28 17.715 63.68 18.045 ;
            RECT 64.455 16.1 64.785 17.45 ;
            RECT 76.215 16.1 76.545 17.45 ;
            RECT 64.8 17.715 76.2 18.045 ;
            RECT 76.975 16.1 77.305 17.45 ;
            RECT 88.735 16.1 89.065 17.45 ;
            RECT 77.32 17.715 88.72 18.045 ;
            RECT 89.495 16.1 89.825 17.45 ;
            RECT 101.255 16.1 101.585 17.45 ;
            RECT 89.84 17.715 101.24 18.045 ;
            RECT 102.015 16.1 102.345 17.45 ;
            RECT 113.775 16.1 114.105 17.45 ;
            RECT 102.36 17.715 113.76 18.045 ;
            RECT 114.535 16.1 114.865 17.45 ;
            RECT 126.295 16.1 126.625 17.45 ;
            RECT 114.88 17.715 126.28 18.045 ;
            RECT 127.055 16.1 127.385 17.45 ;
            RECT 138.815 16.1 139.145 17.45 ;
            RECT 127.4 17.715 138.8 18.045 ;
            RECT 139.575 16.1 139.905 17.45 ;
            RECT 151.335 16.1 151.665 17.45 ;
            RECT 139.92 17.715 151.32 18.045 ;
            RECT 152.095 16.1 152.425 17.45 ;
            RECT 163.855 16.1 164.185 17.45 ;
            RECT 152.44 17.715 163.84 18.045 ;
            RECT 164.615 16.1 164.945 17.45 ;
            RECT 176.375 16.1 176.705 17.45 ;
            RECT 164.96 17.715 176.36 18.045 ;
            RECT 177.135 16.1 177.465 17.45 ;
            RECT 188.895 16.1 189.225 17.45 ;
            RECT 177.48 17.715 188.88 18.045 ;
            RECT 38.075 1.805 215.605 2.305 ;
            RECT 38.075 18.745 215.605 19.245 ;
            RECT 38.075 2.305 38.575 18.745 ;
            RECT 215.105 2.305 215.605 18.745 ;
            RECT 216.945 6.27 217.275 7.28 ;
            RECT 227.305 6.27 227.635 7.28 ;
            RECT 217.29 7.515 227.29 7.845 ;
            RECT 228.065 6.27 228.395 7.28 ;
            RECT 238.425 6.27 238.755 7.28 ;
            RECT 228.41 7.515 238.41 7.845 ;
            RECT 239.185 6.27 239.515 7.28 ;
            RECT 249.545 6.27 249.875 7.28 ;
            RECT 239.53 7.515 249.53 7.845 ;
            RECT 250.305 6.27 250.635 7.28 ;
            RECT 260.665 6.27 260.995 7.28 ;
            RECT 250.65 7.515 260.65 7.845 ;
            RECT 261.425 6.27 261.755 7.28 ;
            RECT 271.785 6.27 272.115 7.28 ;
            RECT 261.77 7.515 271.77 7.845 ;
            RECT 272.545 6.27 272.875 7.28 ;
            RECT 282.905 6.27 283.235 7.28 ;
            RECT 272.89 7.515 282.89 7.845 ;
            RECT 215.605 1.805 284.575 2.305 ;
            RECT 215.605 10.35 284.575 10.85 ;
            RECT 215.605 2.305 216.105 10.35 ;
            RECT 284.075 2.305 284.575 10.35 ;
            RECT 0.18 0.18 288.3 0.68 ;
            RECT 0.18 236.74 288.3 237.24 ;
            RECT 0.18 0.68 0.68 236.74 ;
            RECT 287.8 0.68 288.3 236.74 ;
        LAYER met1 ;
            RECT 39.435 5.35 39.725 6.72 ;
            RECT 51.195 5.35 51.485 6.72 ;
            RECT 39.4 6.995 51.52 7.285 ;
            RECT 51.955 5.35 52.245 6.72 ;
            RECT 63.715 5.35 64.005 6.72 ;
            RECT 51.92 6.995 64.04 7.285 ;
            RECT 64.475 5.35 64.765 6.72 ;
            RECT 76.235 5.35 76.525 6.72 ;
            RECT 64.44 6.995 76.56 7.285 ;
            RECT 76.995 5.35 77.285 6.72 ;
            RECT 88.755 5.35 89.045 6.72 ;
            RECT 76.96 6.995 89.08 7.285 ;
            RECT 89.515 5.35 89.805 6.72 ;
            RECT 101.275 5.35 101.565 6.72 ;
            RECT 89.48 6.995 101.6 7.285 ;
            RECT 102.035 5.35 102.325 6.72 ;
            RECT 113.795 5.35 114.085 6.72 ;
            RECT 102 6.995 114.12 7.285 ;
            RECT 114.555 5.35 114.845 6.72 ;
            RECT 126.315 5.35 126.605 6.72 ;
            RECT 114.52 6.995 126.64 7.285 ;
            RECT 127.075 5.35 127.365 6.72 ;
            RECT 138.835 5.35 139.125 6.72 ;
            RECT 127.04 6.995 139.16 7.285 ;
            RECT 139.595 5.35 139.885 6.72 ;
            RECT 151.355 5.35 151.645 6.72 ;
            RECT 139.56 6.995 151.68 7.285 ;
            RECT 152.115 5.35 152.405 6.72 ;
            RECT 163.875 5.35 164.165 6.72 ;
            RECT 152.08 6.995 164.2 7.285 ;
            RECT 164.635 5.35 164.925 6.72 ;
            RECT 176.395 5.35 176.685 6.72 ;
            RECT 164.6 6.995 176.72 7.285 ;
            RECT 39.4 6.995 51.52 7.285 ;
            RECT 51.92 6.995 164.2 7.285 ;
            RECT 164.6 6.995 176.72 7.285 ;
            RECT 39.435 6.58 39.725 7.135 ;
            RECT 51.195 6.58 51.485 7.135 ;
            RECT 76.235 6.58 76.525 7.135 ;
            RECT 113.795 6.58 114.085 7.135 ;
            RECT 151.355 6.58 151.645 7.135 ;
            RECT 164.635 6.58 164.925 7.135 ;
            RECT 176.395 6.58 176.685 7.135 ;
            RECT 39.435 4.105 39.725 5.49 ;
            RECT 39.42 3.945 39.74 4.265 ;
            RECT 51.195 4.105 51.485 5.49 ;
            RECT 51.18 3.945 51.5 4.265 ;
            RECT 51.955 4.105 52.245 5.49 ;
            RECT 51.94 3.945 52.26 4.265 ;
            RECT 63.715 3.635 64.005 5.49 ;
            RECT 63.7 3.475 64.02 3.795 ;
            RECT 64.475 3.635 64.765 5.49 ;
            RECT 64.46 3.475 64.78 3.795 ;
            RECT 76.995 4.105 77.285 5.49 ;
            RECT 76.98 3.945 77.3 4.265 ;
            RECT 88.755 3.635 89.045 5.49 ;
            RECT 88.74 3.475 89.06 3.795 ;
            RECT 89.515 3.635 89.805 5.49 ;
            RECT 89.5 3.475 89.82 3.795 ;
            RECT 101.275 3.165 101.565 5.49 ;
            RECT 101.26 3.005 101.58 3.325 ;
            RECT 102.035 3.165 102.325 5.49 ;
            RECT 102.02 3.005 102.34 3.325 ;
            RECT 114.555 3.635 114.845 5.49 ;
            RECT 114.54 3.475 114.86 3.795 ;
            RECT 126.315 3.635 126.605 5.49 ;
            RECT 126.3 3.475 126.62 3.795 ;
            RECT 127.075 3.635 127.365 5.49 ;
            RECT 127.06 3.475 127.38 3.795 ;
            RECT 138.835 3.165 139.125 5.49 ;
            RECT 138.82 3.005 139.14 3.325 ;
            RECT 139.595 3.165 139.885 5.49 ;
            RECT 139.58 3.005 139.9 3.325 ;
            RECT 152.115 3.635 152.405 5.49 ;
            RECT 152.1 3.475 152.42 3.795 ;
            RECT 163.875 3.635 164.165 5.49 ;
            RECT 163.86 3.475 164.18 3.795 ;
            RECT 164.635 4.105 164.925 5.49 ;
            RECT 164.62 3.945 164.94 4.265 ;
            RECT 176.395 4.105 176.685 5.49 ;
            RECT 176.38 3.945 176.7 4.265 ;
            RECT 39.435 10.72 39.725 12.09 ;
            RECT 51.195 10.72 51.485 12.09 ;
            RECT 39.4 12.365 51.52 12.655 ;
            RECT 51.955 10.72 52.245 12.09 ;
            RECT 63.715 10.72 64.005 12.09 ;
            RECT 51.92 12.365 64.04 12.655 ;
            RECT 64.475 10.72 64.765 12.09 ;
            RECT 76.235 10.72 76.525 12.09 ;
            RECT 64.44 12.365 76.56 12.655 ;
            RECT 76.995 10.72 77.285 12.09 ;
            RECT 88.755 10.72 89.045 12.09 ;
            RECT 76.96 12.365 89.08 12.655 ;
            RECT 89.515 10.72 89.805 12.09 ;
            RECT 101.275 10.72 101.565 12.09 ;
            RECT 89.48 12.365 101.6 12.655 ;
            RECT 102.035 10.72 102.325 12.09 ;
            RECT 113.795 10.72 114.085 12.09 ;
            RECT 102 12.365 114.12 12.655 ;
            RECT 114.555 10.72 114.845 12.09 ;
            RECT 126.315 10.72 126.605 12.09 ;
            RECT 114.52 12.365 126.64 12.655 ;
            RECT 127.075 10.72 127.365 12.09 ;
            RECT 138.835 10.72 139.125 12.09 ;
            RECT 127.04 12.365 139.16 12.655 ;
            RECT 139.595 10.72 139.885 12.09 ;
            RECT 151.355 10.72 151.645 12.09 ;
            RECT 139.56 12.365 151.68 12.655 ;
            RECT 152.115 10.72 152.405 12.09 ;
            RECT 163.875 10.72 164.165 12.09 ;
            RECT 152.08 12.365 164.2 12.655 ;
            RECT 164.635 10.72 164.925 12.09 ;
            RECT 176.395 10.72 176.685 12.09 ;
            RECT 164.6 12.365 176.72 12.655 ;
            RECT 177.155 10.72 177.445 12.09 ;
            RECT 188.915 10.72 189.205 12.09 ;
            RECT 177.12 12.365 189.24 12.655 ;
            RECT 189.675 10.72 189.965 12.09 ;
            RECT 201.435 10.72 201.725 12.09 ;
            RECT 189.64 12.365 201.76 12.655 ;
            RECT 202.195 10.72 202.485 12.09 ;
            RECT 213.955 10.72 214.245 12.09 ;
            RECT 202.16 12.365 214.28 12.655 ;
            RECT 39.4 12.365 51.52 12.655 ;
            RECT 51.92 12.365 201.76 12.655 ;
            RECT 202.16 12.365 214.28 12.655 ;
            RECT 39.435 11.95 39.725 12.505 ;
            RECT 51.195 11.95 51.485 12.505 ;
            RECT 76.235 11.95 76.525 12.505 ;
            RECT 113.795 11.95 114.085 12.505 ;
            RECT 151.355 11.95 151.645 12.505 ;
            RECT 188.915 11.95 189.205 12.505 ;
            RECT 202.195 11.95 202.485 12.505 ;
            RECT 213.955 11.95 214.245 12.505 ;
            RECT 39.435 9.475 39.725 10.86 ;
            RECT 39.42 9.315 39.74 9.635 ;
            RECT 51.195 9.475 51.485 10.86 ;
            RECT 51.18 9.315 51.5 9.635 ;
            RECT 51.955 9.005 52.245 10.86 ;
            RECT 51.94 8.845 52.26 9.165 ;
            RECT 63.715 8.535 64.005 10.86 ;
            RECT 63.7 8.375 64.02 8.695 ;
            RECT 64.475 8.065 64.765 10.86 ;
            RECT 64.46 7.905 64.78 8.225 ;
            RECT 76.995 9.005 77.285 10.86 ;
            RECT 76.98 8.845 77.3 9.165 ;
            RECT 88.755 8.065 89.045 10.86 ;
            RECT 88.74 7.905 89.06 8.225 ;
            RECT 89.515 8.065 89.805 10.86 ;
            RECT 89.5 7.905 89.82 8.225 ;
            RECT 101.275 9.005 101.565 10.86 ;
            RECT 101.26 8.845 101.58 9.165 ;
            RECT 102.035 9.005 102.325 10.86 ;
            RECT 102.02 8.845 102.34 9.165 ;
            RECT 114.555 8.065 114.845 10.86 ;
            RECT 114.54 7.905 114.86 8.225 ;
            RECT 126.315 9.005 126.605 10.86 ;
            RECT 126.3 8.845 126.62 9.165 ;
            RECT 127.075 9.005 127.365 10.86 ;
            RECT 127.06 8.845 127.38 9.165 ;
            RECT 138.835 8.065 139.125 10.86 ;
            RECT 138.82 7.905 139.14 8.225 ;
            RECT 139.595 8.065 139.885 10.86 ;
            RECT 139.58 7.905 139.9 8.225 ;
            RECT 152.115 9.005 152.405 10.86 ;
            RECT 152.1 8.845 152.42 9.165 ;
            RECT 163.875 8.065 164.165 10.86 ;
            RECT 163.86 7.905 164.18 8.225 ;
            RECT 164.635 8.535 164.925 10.86 ;
            RECT 164.62 8.375 164.94 8.695 ;
            RECT 176.395 9.005 176.685 10.86 ;
            RECT 176.38 8.845 176.7 9.165 ;
            RECT 177.155 9.005 177.445 10.86 ;
            RECT 177.14 8.845 177.46 9.165 ;
            RECT 189.675 8.535 189.965 10.86 ;
            RECT 189.66 8.375 189.98 8.695 ;
            RECT 201.435 9.005 201.725 10.86 ;
            RECT 201.42 8.845 201.74 9.165 ;
            RECT 202.195 9.475 202.485 10.86 ;
            RECT 202.18 9.315 202.5 9.635 ;
            RECT 213.955 9.475 214.245 10.86 ;
            RECT 213.94 9.315 214.26 9.635 ;
            RECT 39.435 16.09 39.725 17.46 ;
            RECT 51.195 16.09 51.485 17.46 ;
            RECT 39.4 17.735 51.52 18.025 ;
            RECT 51.955 16.09 52.245 17.46 ;
            RECT 63.715 16.09 64.005 17.46 ;
            RECT 51.92 17.735 64.04 18.025 ;
            RECT 64.475 16.09 64.765 17.46 ;
            RECT 76.235 16.09 76.525 17.46 ;
            RECT 64.44 17.735 76.56 18.025 ;
            RECT 76.995 16.09 77.285 17.46 ;
            RECT 88.755 16.09 89.045 17.46 ;
            RECT 76.96 17.735 89.08 18.025 ;
            RECT 89.515 16.09 89.805 17.46 ;
            RECT 101.275 16.09 101.565 17.46 ;
            RECT 89.48 17.735 101.6 18.025 ;
            RECT 102.035 16.09 102.325 17.46 ;
            RECT 113.795 16.09 114.085 17.46 ;
            RECT 102 17.735 114.12 18.025 ;
            RECT 114.555 16.09 114.845 17.46 ;
            RECT 126.315 16.09 126.605 17.46 ;
            RECT 114.52 17.735 126.64 18.025 ;
            RECT 127.075 16.09 127.365 17.46 ;
            RECT 138.835 16.09 139.125 17.46 ;
            RECT 127.04 17.735 139.16 18.025 ;
            RECT 139.595 16.09 139.885 17.46 ;
            RECT 151.355 16.09 151.645 17.46 ;
            RECT 139.56 17.735 151.68 18.025 ;
            RECT 152.115 16.09 152.405 17.46 ;
            RECT 163.875 16.09 164.165 17.46 ;
            RECT 152.08 17.735 164.2 18.025 ;
            RECT 164.635 16.09 164.925 17.46 ;
            RECT 176.395 16.09 176.685 17.46 ;
            RECT 164.6 17.735 176.72 18.025 ;
            RECT 177.155 16.09 177.445 17.46 ;
            RECT 188.915 16.09 189.205 17.46 ;
            RECT 177.12 17.735 189.24 18.025 ;
            RECT 39.4 17.735 51.52 18.025 ;
            RECT 51.92 17.735 176.72 18.025 ;
            RECT 177.12 17.735 189.24 18.025 ;
            RECT 39.435 17.32 39.725 17.875 ;
            RECT 51.195 17.32 51.485 17.875 ;
            RECT 76.235 17.32 76.525 17.875 ;
            RECT 113.795 17.32 114.085 17.875 ;
            RECT 177.155 17.32 177.445 17.875 ;
            RECT 188.915 17.32 189.205 17.875 ;
            RECT 39.435 14.845 39.725 16.23 ;
            RECT 39.42 14.685 39.74 15.005 ;
            RECT 51.195 14.845 51.485 16.23 ;
            RECT 51.18 14.685 51.5 15.005 ;
            RECT 51.955 14.375 52.245 16.23 ;
            RECT 51.94 14.215 52.26 14.535 ;
            RECT 63.715 13.905 64.005 16.23 ;
            RECT 63.7 13.745 64.02 14.065 ;
            RECT 64.475 13.905 64.765 16.23 ;
            RECT 64.46 13.745 64.78 14.065 ;
            RECT 76.995 14.375 77.285 16.23 ;
            RECT 76.98 14.215 77.3 14.535 ;
            RECT 88.755 13.905 89.045 16.23 ;
            RECT 88.74 13.745 89.06 14.065 ;
            RECT 89.515 13.905 89.805 16.23 ;
            RECT 89.5 13.745 89.82 14.065 ;
            RECT 101.275 13.435 101.565 16.23 ;
            RECT 101.26 13.275 101.58 13.595 ;
            RECT 102.035 13.435 102.325 16.23 ;
            RECT 102.02 13.275 102.34 13.595 ;
            RECT 114.555 13.905 114.845 16.23 ;
            RECT 114.54 13.745 114.86 14.065 ;
            RECT 126.315 13.905 126.605 16.23 ;
            RECT 126.3 13.745 126.62 14.065 ;
            RECT 127.075 13.905 127.365 16.23 ;
            RECT 127.06 13.745 127.38 14.065 ;
            RECT 138.835 13.435 139.125 16.23 ;
            RECT 138.82 13.275 139.14 13.595 ;
            RECT 139.595 13.905 139.885 16.23 ;
            RECT 139.58 13.745 139.9 14.065 ;
            RECT 151.355 13.905 151.645 16.23 ;
            RECT 151.34 13.745 151.66 14.065 ;
            RECT 152.115 13.905 152.405 16.23 ;
            RECT 152.1 13.745 152.42 14.065 ;
            RECT 163.875 14.375 164.165 16.23 ;
            RECT 163.86 14.215 164.18 14.535 ;
            RECT 164.635 13.435 164.925 16.23 ;
            RECT 164.62 13.275 164.94 13.595 ;
            RECT 176.395 13.905 176.685 16.23 ;
            RECT 176.38 13.745 176.7 14.065 ;
            RECT 177.155 14.845 177.445 16.23 ;
            RECT 177.14 14.685 177.46 15.005 ;
            RECT 188.915 14.845 189.205 16.23 ;
            RECT 188.9 14.685 189.22 15.005 ;
            RECT 154.98 6.98 155.3 7.3 ;
            RECT 154.98 12.35 155.3 12.67 ;
            RECT 154.98 17.72 155.3 18.04 ;
            RECT 38.075 1.805 215.605 2.305 ;
            RECT 38.075 18.745 215.605 19.245 ;
            RECT 38.075 2.305 38.575 18.745 ;
            RECT 215.105 2.305 215.605 18.745 ;
            RECT 38.165 3.945 38.485 4.265 ;
            RECT 38.165 9.315 38.485 9.635 ;
            RECT 38.165 14.685 38.485 15.005 ;
            RECT 216.965 6.27 217.255 7.28 ;
            RECT 227.325 6.27 227.615 7.28 ;
            RECT 216.93 7.535 227.65 7.825 ;
            RECT 228.085 6.27 228.375 7.28 ;
            RECT 238.445 6.27 238.735 7.28 ;
            RECT 228.05 7.535 238.77 7.825 ;
            RECT 239.205 6.27 239.495 7.28 ;
            RECT 249.565 6.27 249.855 7.28 ;
            RECT 239.17 7.535 249.89 7.825 ;
            RECT 250.325 6.27 250.615 7.28 ;
            RECT 260.685 6.27 260.975 7.28 ;
            RECT 250.29 7.535 261.01 7.825 ;
            RECT 261.445 6.27 261.735 7.28 ;
            RECT 271.805 6.27 272.095 7.28 ;
            RECT 261.41 7.535 272.13 7.825 ;
            RECT 272.565 6.27 272.855 7.28 ;
            RECT 282.925 6.27 283.215 7.28 ;
            RECT 272.53 7.535 283.25 7.825 ;
            RECT 216.93 7.535 227.65 7.825 ;
            RECT 228.05 7.535 238.77 7.825 ;
            RECT 239.17 7.535 261.01 7.825 ;
            RECT 261.41 7.535 272.13 7.825 ;
            RECT 272.53 7.535 283.25 7.825 ;
            RECT 216.965 7.14 217.255 7.675 ;
            RECT 227.325 7.14 227.615 7.675 ;
            RECT 272.565 7.14 272.855 7.675 ;
            RECT 282.925 7.14 283.215 7.675 ;
            RECT 216.965 5.045 217.255 6.41 ;
            RECT 216.95 4.885 217.27 5.205 ;
            RECT 227.325 5.045 227.615 6.41 ;
            RECT 227.31 4.885 227.63 5.205 ;
            RECT 228.085 4.575 228.375 6.41 ;
            RECT 228.07 4.415 228.39 4.735 ;
            RECT 238.445 4.105 238.735 6.41 ;
            RECT 238.43 3.945 238.75 4.265 ;
            RECT 239.205 3.635 239.495 6.41 ;
            RECT 239.19 3.475 239.51 3.795 ;
            RECT 249.565 3.165 249.855 6.41 ;
            RECT 249.55 3.005 249.87 3.325 ;
            RECT 250.325 3.635 250.615 6.41 ;
            RECT 250.31 3.475 250.63 3.795 ;
            RECT 260.685 3.165 260.975 6.41 ;
            RECT 260.67 3.005 260.99 3.325 ;
            RECT 261.445 4.575 261.735 6.41 ;
            RECT 261.43 4.415 261.75 4.735 ;
            RECT 271.805 4.105 272.095 6.41 ;
            RECT 271.79 3.945 272.11 4.265 ;
            RECT 272.565 5.045 272.855 6.41 ;
            RECT 272.55 4.885 272.87 5.205 ;
            RECT 282.925 5.045 283.215 6.41 ;
            RECT 282.91 4.885 283.23 5.205 ;
            RECT 233.265 7.685 233.555 9.02 ;
            RECT 233.25 8.86 233.57 9.18 ;
            RECT 249.945 7.685 250.235 9.49 ;
            RECT 249.93 9.33 250.25 9.65 ;
            RECT 266.625 7.685 266.915 9.02 ;
            RECT 266.61 8.86 266.93 9.18 ;
            RECT 215.605 1.805 284.575 2.305 ;
            RECT 215.605 10.35 284.575 10.85 ;
            RECT 215.605 2.305 216.105 10.35 ;
            RECT 284.075 2.305 284.575 10.35 ;
            RECT 215.695 4.885 216.015 5.205 ;
            RECT 40.115 18.835 40.435 19.155 ;
            RECT 0.18 0.18 288.3 0.68 ;
            RECT 0.18 236.74 288.3 237.24 ;
            RECT 0.18 0.68 0.68 236.74 ;
            RECT 287.8 0.68 288.3 236.74 ;
            RECT 260.43 0.27 260.75 0.59 ;
            RECT 271.55 0.27 271.87 0.59 ;
            RECT 107.9 6.98 108.22 7.3 ;
        LAYER met2 ;
            RECT 88.74 3.475 114.86 3.795 ;
            RECT 126.3 3.475 152.42 3.795 ;
            RECT 157.95 3.475 164.18 3.795 ;
            RECT 63.7 3.475 64.78 3.795 ;
            RECT 101.26 3.005 102.34 3.325 ;
            RECT 138.82 3.005 139.9 3.325 ;
            RECT 39.42 3.945 176.7 4.265 ;
            RECT 39.42 3.945 39.74 4.265 ;
            RECT 51.18 3.945 51.5 4.265 ;
            RECT 51.94 3.945 52.26 4.265 ;
            RECT 63.7 3.475 64.02 3.795 ;
            RECT 64.46 3.475 64.78 3.795 ;
            RECT 76.98 3.945 77.3 4.265 ;
            RECT 88.74 3.475 89.06 3.795 ;
            RECT 89.5 3.475 89.82 3.795 ;
            RECT 101.26 3.005 101.58 3.325 ;
            RECT 102.02 3.005 102.34 3.325 ;
            RECT 114.54 3.475 114.86 3.795 ;
            RECT 126.3 3.475 126.62 3.795 ;
            RECT 127.06 3.475 127.38 3.795 ;
            RECT 138.82 3.005 139.14 3.325 ;
            RECT 139.58 3.005 139.9 3.325 ;
            RECT 152.1 3.475 152.42 3.795 ;
            RECT 163.86 3.475 164.18 3.795 ;
            RECT 164.62 3.945 164.94 4.265 ;
            RECT 176.38 3.945 176.7 4.265 ;
            RECT 157.95 8.375 189.98 8.695 ;
            RECT 127.06 8.845 176.7 9.165 ;
            RECT 89.5 7.905 139.14 8.225 ;
            RECT 51.94 8.845 101.58 9.165 ;
            RECT 63.7 8.375 156.83 8.695 ;
            RECT 177.14 8.845 201.74 9.165 ;
            RECT 139.58 7.905 164.18 8.225 ;
            RECT 102.02 8.845 126.62 9.165 ;
            RECT 64.46 7.905 89.06 8.225 ;
            RECT 39.42 9.315 214.26 9.635 ;
            RECT 39.42 9.315 39.74 9.635 ;
            RECT 51.18 9.315 51.5 9.635 ;
            RECT 51.94 8.845 52.26 9.165 ;
            RECT 63.7 8.375 64.02 8.695 ;
            RECT 64.46 7.905 64.78 8.225 ;
            RECT 76.98 8.845 77.3 9.165 ;
            RECT 88.74 7.905 89.06 8.225 ;
            RECT 89.5 7.905 89.82 8.225 ;
            RECT 101.26 8.845 101.58 9.165 ;
            RECT 102.02 8.845 102.34 9.165 ;
            RECT 114.54 7.905 114.86 8.225 ;
            RECT 126.3 8.845 126.62 9.165 ;
            RECT 127.06 8.845 127.38 9.165 ;
            RECT 138.82 7.905 139.14 8.225 ;
            RECT 139.58 7.905 139.9 8.225 ;
            RECT 152.1 8.845 152.42 9.165 ;
            RECT 163.86 7.905 164.18 8.225 ;
            RECT 164.62 8.375 164.94 8.695 ;
            RECT 176.38 8.845 176.7 9.165 ;
            RECT 177.14 8.845 177.46 9.165 ;
            RECT 189.66 8.375 189.98 8.695 ;
            RECT 201.42 8.845 201.74 9.165 ;
            RECT 202.18 9.315 202.5 9.635 ;
            RECT 213.94 9.315 214.26 9.635 ;
            RECT 126.3 13.745 139.9 14.065 ;
            RECT 51.94 14.215 156.83 14.535 ;
            RECT 88.74 13.745 114.86 14.065 ;
            RECT 63.7 13.745 64.78 14.065 ;
            RECT 101.26 13.275 102.34 13.595 ;
            RECT 138.82 13.275 164.94 13.595 ;
            RECT 151.34 13.745 152.42 14.065 ;
            RECT 176.38 13.745 183.37 14.065 ;
            RECT 163.86 14.215 184.87 14.535 ;
            RECT 39.42 14.685 189.22 15.005 ;
            RECT 39.42 14.685 39.74 15.005 ;
            RECT 51.18 14.685 51.5 15.005 ;
            RECT 51.94 14.215 52.26 14.535 ;
            RECT 63.7 13.745 64.02 14.065 ;
            RECT 64.46 13.745 64.78 14.065 ;
            RECT 76.98 14.215 77.3 14.535 ;
            RECT 88.74 13.745 89.06 14.065 ;
            RECT 89.5 13.745 89.82 14.065 ;
            RECT 101.26 13.275 101.58 13.595 ;
            RECT 102.02 13.275 102.34 13.595 ;
            RECT 114.54 13.745 114.86 14.065 ;
            RECT 126.3 13.745 126.62 14.065 ;
            RECT 127.06 13.745 127.38 14.065 ;
            RECT 138.82 13.275 139.14 13.595 ;
            RECT 139.58 13.745 139.9 14.065 ;
            RECT 151.34 13.745 151.66 14.065 ;
            RECT 152.1 13.745 152.42 14.065 ;
            RECT 163.86 14.215 164.18 14.535 ;
            RECT 164.62 13.275 164.94 13.595 ;
            RECT 176.38 13.745 176.7 14.065 ;
            RECT 177.14 14.685 177.46 15.005 ;
            RECT 188.9 14.685 189.22 15.005 ;
            RECT 157.955 3.495 158.325 3.775 ;
            RECT 157.955 8.395 158.325 8.675 ;
            RECT 156.455 8.395 156.825 8.675 ;
            RECT 156.455 14.235 156.825 14.515 ;
            RECT 154.98 6.98 155.3 7.3 ;
            RECT 155.14 6.98 155.625 7.3 ;
            RECT 155.44 7 155.81 7.28 ;
            RECT 154.98 12.35 155.3 12.67 ;
            RECT 155.14 12.35 155.625 12.67 ;
            RECT 155.44 12.37 155.81 12.65 ;
            RECT 154.98 17.72 155.3 18.04 ;
            RECT 155.14 17.72 155.625 18.04 ;
            RECT 155.44 17.74 155.81 18.02 ;
            RECT 38.075 3.945 39.43 4.265 ;
            RECT 38.165 3.945 38.485 4.265 ;
            RECT 38.075 9.315 39.43 9.635 ;
            RECT 38.165 9.315 38.485 9.635 ;
            RECT 38.075 14.685 39.43 15.005 ;
            RECT 38.165 14.685 38.485 15.005 ;
            RECT 238.43 3.945 272.11 4.265 ;
            RECT 249.55 3.005 260.99 3.325 ;
            RECT 228.07 4.415 261.75 4.735 ;
            RECT 239.19 3.475 250.63 3.795 ;
            RECT 216.95 4.885 283.23 5.205 ;
            RECT 216.95 4.885 217.27 5.205 ;
            RECT 227.31 4.885 227.63 5.205 ;
            RECT 228.07 4.415 228.39 4.735 ;
            RECT 238.43 3.945 238.75 4.265 ;
            RECT 239.19 3.475 239.51 3.795 ;
            RECT 249.55 3.005 249.87 3.325 ;
            RECT 250.31 3.475 250.63 3.795 ;
            RECT 260.67 3.005 260.99 3.325 ;
            RECT 261.43 4.415 261.75 4.735 ;
            RECT 271.79 3.945 272.11 4.265 ;
            RECT 272.55 4.885 272.87 5.205 ;
            RECT 282.91 4.885 283.23 5.205 ;
            RECT 233.25 8.86 267.96 9.18 ;
            RECT 249.93 9.33 265.96 9.65 ;
            RECT 233.25 8.86 233.57 9.18 ;
            RECT 249.93 9.33 250.25 9.65 ;
            RECT 266.61 8.86 266.93 9.18 ;
            RECT 215.605 4.885 216.96 5.205 ;
            RECT 215.695 4.885 216.015 5.205 ;
            RECT 229.485 4.435 229.855 4.715 ;
            RECT 240.605 3.495 240.975 3.775 ;
            RECT 182.995 13.765 183.365 14.045 ;
            RECT 184.495 14.235 184.865 14.515 ;
            RECT 265.585 9.35 265.955 9.63 ;
            RECT 267.585 8.88 267.955 9.16 ;
            RECT 39.49 18.855 39.86 19.135 ;
            RECT 39.675 18.835 40.275 19.155 ;
            RECT 40.115 18.835 40.435 19.155 ;
            RECT 259.805 3.025 260.175 3.305 ;
            RECT 259.805 0.29 260.175 0.57 ;
            RECT 259.99 0.27 260.59 0.59 ;
            RECT 260.43 0.27 260.75 0.59 ;
            RECT 270.925 3.965 271.295 4.245 ;
            RECT 270.925 0.29 271.295 0.57 ;
            RECT 271.11 0.27 271.71 0.59 ;
            RECT 271.55 0.27 271.87 0.59 ;
            RECT 107.9 6.98 108.22 7.3 ;
            RECT 108.06 6.98 108.66 7.3 ;
            RECT 108.475 7 108.845 7.28 ;
        LAYER met3 ;
            RECT 157.975 3.47 158.305 3.8 ;
            RECT 157.975 8.37 158.305 8.7 ;
            RECT 157.975 3.47 158.305 8.7 ;
            RECT 156.475 8.37 156.805 8.7 ;
            RECT 156.475 14.21 156.805 14.54 ;
            RECT 156.475 8.37 156.805 14.54 ;
            RECT 155.46 6.975 155.79 7.305 ;
            RECT 154.975 6.975 155.79 7.305 ;
            RECT 155.46 12.345 155.79 12.675 ;
            RECT 154.975 12.345 155.79 12.675 ;
            RECT 155.46 17.715 155.79 18.045 ;
            RECT 154.975 17.715 155.79 18.045 ;
            RECT 154.975 6.975 155.305 18.045 ;
            RECT 2.78 23.37 4.38 181.93 ;
            RECT 4.38 23.37 284.7 181.93 ;
            RECT 2.78 183.93 4.38 235.74 ;
            RECT 4.38 183.93 284.7 235.74 ;
            RECT 228.88 4.415 229.26 4.735 ;
            RECT 229.07 4.415 229.67 4.735 ;
            RECT 229.505 4.41 229.835 4.74 ;
            RECT 240 3.475 240.38 3.795 ;
            RECT 240.19 3.475 240.79 3.795 ;
            RECT 240.625 3.47 240.955 3.8 ;
            RECT 183.015 13.74 183.345 14.07 ;
            RECT 182.98 13.905 183.38 21.57 ;
            RECT 182.98 21.17 229.27 21.57 ;
            RECT 228.88 21.21 229.26 21.53 ;
            RECT 184.515 14.21 184.845 14.54 ;
            RECT 184.48 14.375 184.88 20.57 ;
            RECT 184.48 20.17 240.39 20.57 ;
            RECT 240 20.21 240.38 20.53 ;
            RECT 265.605 9.325 265.935 9.655 ;
            RECT 265.57 9.49 265.97 22.57 ;
            RECT 267.605 8.855 267.935 9.185 ;
            RECT 267.57 9.02 267.97 22.57 ;
            RECT 38.885 18.835 39.265 19.155 ;
            RECT 39.075 18.835 39.675 19.155 ;
            RECT 39.51 18.83 39.84 19.16 ;
            RECT 259.825 3 260.155 3.33 ;
            RECT 259.79 0.23 260.19 3.165 ;
            RECT 259.825 0.265 260.155 0.595 ;
            RECT 270.945 3.94 271.275 4.27 ;
            RECT 270.91 0.23 271.31 4.105 ;
            RECT 270.945 0.265 271.275 0.595 ;
            RECT 108.495 6.975 108.825 7.305 ;
            RECT 285.31 21.21 285.69 21.53 ;
        LAYER met4 ;
            RECT 19.78 25.97 20.98 179.33 ;
            RECT 50.62 25.97 51.82 179.33 ;
            RECT 81.46 25.97 82.66 179.33 ;
            RECT 112.3 25.97 113.5 179.33 ;
            RECT 143.14 25.97 144.34 179.33 ;
            RECT 173.98 25.97 175.18 179.33 ;
            RECT 204.82 25.97 206.02 179.33 ;
            RECT 235.66 25.97 236.86 179.33 ;
            RECT 266.5 25.97 267.7 179.33 ;
            RECT 5.38 102.05 283.1 103.25 ;
            RECT 283.1 102.05 284.7 103.25 ;
            RECT 2.78 23.37 284.7 24.97 ;
            RECT 2.78 180.33 284.7 181.93 ;
            RECT 2.78 24.97 4.38 180.33 ;
            RECT 283.1 24.97 284.7 101.05 ;
            RECT 283.1 104.25 284.7 180.33 ;
            RECT 19.78 186.53 20.98 233.14 ;
            RECT 50.62 186.53 51.82 233.14 ;
            RECT 81.46 186.53 82.66 233.14 ;
            RECT 112.3 186.53 113.5 233.14 ;
            RECT 143.14 186.53 144.34 233.14 ;
            RECT 173.98 186.53 175.18 233.14 ;
            RECT 204.82 186.53 206.02 233.14 ;
            RECT 235.66 186.53 236.86 233.14 ;
            RECT 266.5 186.53 267.7 233.14 ;
            RECT 5.38 209.235 283.1 210.435 ;
            RECT 283.1 209.235 284.7 210.435 ;
            RECT 2.78 183.93 284.7 185.53 ;
            RECT 2.78 234.14 284.7 235.74 ;
            RECT 2.78 185.53 4.38 234.14 ;
            RECT 283.1 185.53 284.7 208.235 ;
            RECT 283.1 211.435 284.7 234.14 ;
            RECT 283.1 102.05 285.8 103.25 ;
            RECT 285.2 21.07 285.8 103.25 ;
            RECT 228.77 21.07 285.8 21.67 ;
            RECT 228.77 4.275 229.37 21.67 ;
            RECT 228.905 4.41 229.235 4.74 ;
            RECT 283.1 209.235 286.8 210.435 ;
            RECT 286.2 20.07 286.8 210.435 ;
            RECT 239.89 20.07 286.8 20.67 ;
            RECT 239.89 3.335 240.49 20.67 ;
            RECT 240.025 3.47 240.355 3.8 ;
            RECT 228.905 21.205 229.235 21.535 ;
            RECT 240.025 20.205 240.355 20.535 ;
            RECT 1.68 18.695 2.28 210.135 ;
            RECT 1.68 209.535 4.38 210.135 ;
            RECT 1.68 18.695 39.375 19.295 ;
            RECT 38.91 18.83 39.24 19.16 ;
            RECT 285.335 21.205 285.665 21.535 ;
        LAYER met5 ;
            RECT 2.78 23.37 284.7 181.93 ;
            RECT 2.78 183.93 284.7 235.74 ;
    END
END furl_hpf
END LIBRARY

