VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO odemux_controller
  FOREIGN odemux_controller 0 0 ;
  CLASS BLOCK ;
  SIZE 130 BY 130 ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  129.28 62.78 130 62.98 ;
    END
  END clk
  PIN rst_n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 64.7 0.72 64.9 ;
    END
  END rst_n
  PIN sel[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 63.74 0.72 63.94 ;
    END
  END sel[0]
  PIN sel[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  129.28 65.66 130 65.86 ;
    END
  END sel[1]
  PIN sel[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  129.28 64.7 130 64.9 ;
    END
  END sel[2]
  PIN sel[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  129.28 63.74 130 63.94 ;
    END
  END sel[3]
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT  8.94 76.76 121.14 78.96 ;
      LAYER TopMetal1 ;
        RECT  75.74 9.96 77.94 118.56 ;
      LAYER TopMetal2 ;
        RECT  8.94 113.56 121.14 118.56 ;
        RECT  8.94 9.96 121.14 14.96 ;
      LAYER TopMetal1 ;
        RECT  116.14 9.96 121.14 118.56 ;
        RECT  8.94 9.96 13.94 118.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal2 ;
        RECT  8.94 38.96 121.14 41.16 ;
      LAYER TopMetal1 ;
        RECT  37.94 9.96 40.14 118.56 ;
      LAYER TopMetal2 ;
        RECT  15.94 106.56 114.14 111.56 ;
        RECT  15.94 16.96 114.14 21.96 ;
      LAYER TopMetal1 ;
        RECT  109.14 16.96 114.14 111.56 ;
        RECT  15.94 16.96 20.94 111.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
     RECT  8.94 30.02 15.94 98.5 ;
     RECT  15.94 26.24 114.14 102.28 ;
     RECT  114.14 30.02 121.14 98.5 ;
    LAYER Metal2 ;
     RECT  16.085 26.315 20.795 30.095 ;
     RECT  109.285 26.315 113.995 30.095 ;
     RECT  109.285 30.095 120.995 47.375 ;
     RECT  97.76 47.375 120.995 47.42 ;
     RECT  96.5 47.42 120.995 54.52 ;
     RECT  95.87 54.52 120.995 55.535 ;
     RECT  92.295 55.535 120.995 58.415 ;
     RECT  89.99 58.415 120.995 61.295 ;
     RECT  75.92 30.095 77.76 63.695 ;
     RECT  88.095 61.295 120.995 63.695 ;
     RECT  75.92 63.695 120.995 66.385 ;
     RECT  89.62 66.385 120.995 70.705 ;
     RECT  93.975 70.705 120.995 75.505 ;
     RECT  97.34 75.505 120.995 84.1 ;
     RECT  100.28 84.1 120.995 84.145 ;
     RECT  101.115 84.145 120.995 85.585 ;
     RECT  9.085 30.095 20.795 98.425 ;
     RECT  75.92 66.385 77.76 98.425 ;
     RECT  109.285 85.585 120.995 98.425 ;
     RECT  16.085 98.425 20.795 102.205 ;
     RECT  38.12 26.315 39.96 102.205 ;
     RECT  109.285 98.425 113.995 102.205 ;
    LAYER Metal3 ;
     RECT  0.42 63.74 9.04 64.9 ;
     RECT  9.04 30.14 16.04 98.38 ;
     RECT  16.04 26.36 20.84 102.16 ;
     RECT  20.84 63.74 38.075 64.9 ;
     RECT  38.075 26.36 40.005 102.16 ;
     RECT  40.005 63.74 75.875 64.9 ;
     RECT  75.875 30.14 77.805 98.38 ;
     RECT  77.805 63.74 88.055 65.86 ;
     RECT  88.055 61.34 89.58 65.86 ;
     RECT  89.58 61.34 92.255 70.66 ;
     RECT  92.255 55.58 93.935 70.66 ;
     RECT  93.935 55.58 98.135 75.46 ;
     RECT  98.135 55.58 100.7 83.14 ;
     RECT  100.7 55.58 109.24 85.54 ;
     RECT  109.24 26.36 114.04 102.16 ;
     RECT  114.04 30.14 121.04 98.38 ;
     RECT  121.04 62.78 129.36 65.86 ;
    LAYER Metal4 ;
     RECT  16.085 26.315 20.795 30.095 ;
     RECT  109.285 26.315 113.995 30.095 ;
     RECT  109.285 30.095 120.995 61.295 ;
     RECT  99.86 61.295 120.995 61.585 ;
     RECT  100.28 61.585 120.995 62.02 ;
     RECT  100.7 62.02 120.995 62.065 ;
     RECT  9.085 30.095 20.795 98.425 ;
     RECT  75.92 30.095 77.76 98.425 ;
     RECT  109.285 62.065 120.995 98.425 ;
     RECT  16.085 98.425 20.795 102.205 ;
     RECT  38.12 26.315 39.96 102.205 ;
     RECT  109.285 98.425 113.995 102.205 ;
    LAYER Metal5 ;
     RECT  9.04 29.93 16.04 98.59 ;
     RECT  16.04 26.15 20.84 102.37 ;
     RECT  38.075 26.15 40.005 102.37 ;
     RECT  75.875 29.93 77.805 98.59 ;
     RECT  109.24 26.15 114.04 102.37 ;
     RECT  114.04 29.93 121.04 98.59 ;
    LAYER TopMetal1 ;
     RECT  8.94 9.96 121.14 118.56 ;
    LAYER TopMetal2 ;
     RECT  8.94 9.96 121.14 118.56 ;
  END
END odemux_controller
END LIBRARY
