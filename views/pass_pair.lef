# pass_pair, written by 'hatchmeter emit' from design.json and the layout floorplan; edit the spec, not this file
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pass_pair
  CLASS BLOCK ;
  FOREIGN pass_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 164.040 BY 74.340 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 18.340 73.560 26.340 74.340 ;
        RECT 137.700 73.560 145.700 74.340 ;
    END
  END VDD
  PIN VDDS
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 81.020 73.560 83.020 74.340 ;
    END
  END VDDS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 164.040 0.780 ;
        RECT 0.000 73.560 164.040 74.340 ;
        RECT 0.000 0.000 0.780 74.340 ;
        RECT 163.260 0.000 164.040 74.340 ;
    END
  END VSS
  PIN VOUT
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 26.740 73.560 34.740 74.340 ;
    END
  END VOUT
  PIN GATE
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 57.360 0.780 57.960 ;
    END
  END GATE
  PIN SGATE
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 60.410 0.780 60.910 ;
    END
  END SGATE
  PIN SDRAIN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 61.210 0.780 62.560 ;
    END
  END SDRAIN
  PIN RGATE
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 163.260 57.360 164.040 57.960 ;
    END
  END RGATE
  PIN RDRAIN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 129.300 73.560 137.300 74.340 ;
    END
  END RDRAIN
  PIN RSGATE
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 163.260 54.410 164.040 54.910 ;
    END
  END RSGATE
  PIN RSDRAIN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 163.260 52.760 164.040 54.110 ;
    END
  END RSDRAIN
  OBS
    LAYER Metal1 ;
      RECT 1.780 43.960 162.260 71.360 ;
    LAYER Metal2 ;
      RECT 0.780 43.960 163.260 71.360 ;
    LAYER Metal3 ;
      RECT 18.340 43.960 26.340 73.560 ;
      RECT 26.740 43.960 34.740 73.560 ;
      RECT 51.120 60.410 51.720 60.910 ;
      RECT 52.120 61.060 53.020 62.560 ;
      RECT 81.020 49.760 83.020 73.560 ;
      RECT 111.020 52.760 111.920 54.260 ;
      RECT 112.320 54.410 112.920 54.910 ;
      RECT 129.300 43.960 137.300 73.560 ;
      RECT 137.700 43.960 145.700 73.560 ;
    LAYER Metal4 ;
      RECT 0.780 60.410 51.720 60.910 ;
      RECT 0.780 61.210 53.020 62.560 ;
      RECT 18.340 44.160 145.700 47.460 ;
      RECT 18.340 67.860 145.700 71.160 ;
      RECT 111.020 52.760 163.260 54.110 ;
      RECT 112.320 54.410 163.260 54.910 ;
  END
END pass_pair

END LIBRARY
