# pass_pair, written by 'hatchmeter emit' from design.json and the layout floorplan; edit the spec, not this file
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pass_pair
  CLASS BLOCK ;
  FOREIGN pass_pair 0 0 ;
  ORIGIN 0 0 ;
  SIZE 131.520 BY 74.340 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 19.170 73.560 27.170 74.340 ;
        RECT 104.350 73.560 112.350 74.340 ;
    END
  END VDD
  PIN VDDS
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 64.760 73.560 66.760 74.340 ;
    END
  END VDDS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 131.520 0.780 ;
        RECT 0.000 73.560 131.520 74.340 ;
        RECT 0.000 0.000 0.780 74.340 ;
        RECT 130.740 0.000 131.520 74.340 ;
    END
  END VSS
  PIN VOUT
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 27.570 73.560 35.570 74.340 ;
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
        RECT 130.740 57.360 131.520 57.960 ;
    END
  END RGATE
  PIN RDRAIN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 95.950 73.560 103.950 74.340 ;
    END
  END RDRAIN
  PIN RSGATE
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 130.740 54.410 131.520 54.910 ;
    END
  END RSGATE
  PIN RSDRAIN
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 130.740 52.760 131.520 54.110 ;
    END
  END RSDRAIN
  OBS
    LAYER Metal1 ;
      RECT 1.780 43.960 129.740 71.360 ;
    LAYER Metal2 ;
      RECT 0.780 43.960 130.740 71.360 ;
    LAYER Metal3 ;
      RECT 19.170 43.960 27.170 73.560 ;
      RECT 27.570 43.960 35.570 73.560 ;
      RECT 52.780 60.410 53.380 60.910 ;
      RECT 53.780 61.060 54.680 62.560 ;
      RECT 64.760 49.760 66.760 73.560 ;
      RECT 76.840 52.760 77.740 54.260 ;
      RECT 78.140 54.410 78.740 54.910 ;
      RECT 95.950 43.960 103.950 73.560 ;
      RECT 104.350 43.960 112.350 73.560 ;
    LAYER Metal4 ;
      RECT 0.780 60.410 53.380 60.910 ;
      RECT 0.780 61.210 54.680 62.560 ;
      RECT 19.170 44.160 112.350 47.460 ;
      RECT 19.170 67.860 112.350 71.160 ;
      RECT 76.840 52.760 130.740 54.110 ;
      RECT 78.140 54.410 130.740 54.910 ;
  END
END pass_pair

END LIBRARY
