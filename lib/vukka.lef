VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE vukka
  CLASS CORE ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
END vukka

MACRO buf_16
  CLASS CORE ;
  FOREIGN buf_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 2.465 5.835 2.635 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 6.900 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 6.900 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 7.090 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 6.900 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 6.900 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.105 ;
      RECT 0.605 3.360 0.775 5.355 ;
      RECT 1.065 1.095 1.235 2.805 ;
      RECT 1.065 2.805 2.695 2.975 ;
      RECT 1.065 2.975 1.235 5.050 ;
      RECT 1.525 0.085 1.695 2.105 ;
      RECT 1.525 3.360 1.695 5.355 ;
      RECT 2.445 0.085 2.615 2.105 ;
      RECT 2.445 3.360 2.615 5.355 ;
      RECT 2.905 1.095 3.075 2.465 ;
      RECT 2.905 2.635 3.075 5.050 ;
      RECT 3.365 0.085 3.535 2.105 ;
      RECT 3.365 3.360 3.535 5.355 ;
      RECT 3.825 1.095 3.995 2.465 ;
      RECT 3.825 2.635 3.995 5.050 ;
      RECT 4.285 0.085 4.455 2.105 ;
      RECT 4.285 3.360 4.455 5.355 ;
      RECT 4.745 1.095 4.915 2.465 ;
      RECT 4.745 2.635 4.915 5.050 ;
      RECT 5.205 0.085 5.375 2.105 ;
      RECT 5.205 3.360 5.375 5.355 ;
      RECT 5.665 1.095 5.835 2.465 ;
      RECT 5.665 2.635 5.835 5.050 ;
      RECT 6.125 0.085 6.295 2.105 ;
      RECT 6.125 3.360 6.295 5.355 ;
  END
END buf_16

MACRO buf_4
  CLASS CORE ;
  FOREIGN buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 2.250 2.615 3.240 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 3.680 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 3.870 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 3.680 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 3.680 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.260 ;
      RECT 0.605 3.235 0.775 5.355 ;
      RECT 1.065 1.590 1.235 2.805 ;
      RECT 1.065 2.805 2.235 2.975 ;
      RECT 1.065 2.975 1.235 4.245 ;
      RECT 1.985 0.085 2.155 2.105 ;
      RECT 1.985 3.360 2.155 5.355 ;
      RECT 2.445 1.095 2.615 2.250 ;
      RECT 2.445 3.240 2.615 5.050 ;
      RECT 2.905 0.085 3.075 2.105 ;
      RECT 2.905 3.360 3.075 5.355 ;
  END
END buf_4

MACRO buf_8
  CLASS CORE ;
  FOREIGN buf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 2.465 3.535 2.635 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 4.600 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 4.790 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 4.600 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 4.600 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.105 ;
      RECT 0.605 3.360 0.775 5.355 ;
      RECT 1.065 1.095 1.235 2.805 ;
      RECT 1.065 2.805 2.235 2.975 ;
      RECT 1.065 2.975 1.235 5.050 ;
      RECT 1.985 0.085 2.155 2.105 ;
      RECT 1.985 3.360 2.155 5.355 ;
      RECT 2.445 1.095 2.615 2.465 ;
      RECT 2.445 2.635 2.615 5.050 ;
      RECT 2.905 0.085 3.075 2.105 ;
      RECT 2.905 3.360 3.075 5.355 ;
      RECT 3.365 1.095 3.535 2.465 ;
      RECT 3.365 2.635 3.535 5.050 ;
      RECT 3.825 0.085 3.995 2.105 ;
      RECT 3.825 3.360 3.995 5.355 ;
  END
END buf_8

MACRO clkbuf_16
  CLASS CORE ;
  FOREIGN clkbuf_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 2.465 5.835 2.635 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 6.900 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 6.900 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 7.090 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 6.900 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 6.900 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.255 ;
      RECT 0.605 3.360 0.775 5.355 ;
      RECT 1.065 1.245 1.235 2.805 ;
      RECT 1.065 2.805 2.695 2.975 ;
      RECT 1.065 2.975 1.235 5.050 ;
      RECT 1.525 0.085 1.695 2.255 ;
      RECT 1.525 3.360 1.695 5.355 ;
      RECT 2.445 0.085 2.615 2.255 ;
      RECT 2.445 3.360 2.615 5.355 ;
      RECT 2.905 1.245 3.075 2.465 ;
      RECT 2.905 2.635 3.075 5.050 ;
      RECT 3.365 0.085 3.535 2.255 ;
      RECT 3.365 3.360 3.535 5.355 ;
      RECT 3.825 1.245 3.995 2.465 ;
      RECT 3.825 2.635 3.995 5.050 ;
      RECT 4.285 0.085 4.455 2.255 ;
      RECT 4.285 3.360 4.455 5.355 ;
      RECT 4.745 1.245 4.915 2.465 ;
      RECT 4.745 2.635 4.915 5.050 ;
      RECT 5.205 0.085 5.375 2.255 ;
      RECT 5.205 3.360 5.375 5.355 ;
      RECT 5.665 1.245 5.835 2.465 ;
      RECT 5.665 2.635 5.835 5.050 ;
      RECT 6.125 0.085 6.295 2.255 ;
      RECT 6.125 3.360 6.295 5.355 ;
  END
END clkbuf_16

MACRO clkbuf_4
  CLASS CORE ;
  FOREIGN clkbuf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 2.250 2.615 3.240 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 3.680 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 3.870 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 3.680 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 3.680 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.260 ;
      RECT 0.605 3.385 0.775 5.355 ;
      RECT 1.065 1.590 1.235 2.805 ;
      RECT 1.065 2.805 2.235 2.975 ;
      RECT 1.065 2.975 1.235 4.395 ;
      RECT 1.985 0.085 2.155 2.255 ;
      RECT 1.985 3.360 2.155 5.355 ;
      RECT 2.445 1.245 2.615 2.250 ;
      RECT 2.445 3.240 2.615 5.050 ;
      RECT 2.905 0.085 3.075 2.255 ;
      RECT 2.905 3.360 3.075 5.355 ;
  END
END clkbuf_4

MACRO clkbuf_8
  CLASS CORE ;
  FOREIGN clkbuf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 2.465 3.535 2.635 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 4.600 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 4.790 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 4.600 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 4.600 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.255 ;
      RECT 0.605 3.360 0.775 5.355 ;
      RECT 1.065 1.245 1.235 2.805 ;
      RECT 1.065 2.805 2.235 2.975 ;
      RECT 1.065 2.975 1.235 5.050 ;
      RECT 1.985 0.085 2.155 2.255 ;
      RECT 1.985 3.360 2.155 5.355 ;
      RECT 2.445 1.245 2.615 2.465 ;
      RECT 2.445 2.635 2.615 5.050 ;
      RECT 2.905 0.085 3.075 2.255 ;
      RECT 2.905 3.360 3.075 5.355 ;
      RECT 3.365 1.245 3.535 2.465 ;
      RECT 3.365 2.635 3.535 5.050 ;
      RECT 3.825 0.085 3.995 2.255 ;
      RECT 3.825 3.360 3.995 5.355 ;
  END
END clkbuf_8

MACRO dand2_2
  CLASS CORE ;
  FOREIGN dand2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.385 0.935 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 2.465 2.845 2.635 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.825 4.165 3.155 4.335 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.875 4.455 2.205 ;
        RECT 4.285 3.365 4.455 4.375 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 5.060 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 5.250 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 5.060 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 5.060 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 3.285 0.775 5.355 ;
      RECT 1.265 2.465 1.595 2.635 ;
      RECT 1.985 1.185 2.155 2.805 ;
      RECT 1.985 2.805 4.305 2.975 ;
      RECT 1.985 2.975 2.155 3.615 ;
      RECT 2.385 0.765 2.465 0.935 ;
      RECT 2.845 2.465 2.925 2.635 ;
      RECT 2.905 2.975 3.075 3.615 ;
      RECT 3.365 0.085 3.535 2.195 ;
      RECT 3.365 3.285 3.535 5.355 ;
      RECT 3.825 0.085 3.995 2.205 ;
      RECT 3.825 3.365 3.995 5.355 ;
    LAYER met1 ;
      RECT 1.315 2.405 1.545 2.775 ;
      RECT 1.315 2.775 4.485 3.005 ;
      RECT 4.255 1.975 4.485 2.775 ;
      RECT 4.255 3.005 4.485 3.595 ;
  END
END dand2_2

MACRO dand3_2
  CLASS CORE ;
  FOREIGN dand3_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.385 0.935 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 2.465 2.845 2.635 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.765 3.305 0.935 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 3.285 4.165 3.615 4.335 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.875 4.915 2.205 ;
        RECT 4.745 3.365 4.915 4.375 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 5.520 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.520 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 5.710 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 5.520 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 5.520 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 3.285 0.775 5.355 ;
      RECT 1.265 2.465 1.595 2.635 ;
      RECT 1.985 1.185 2.155 2.805 ;
      RECT 1.985 2.805 4.765 2.975 ;
      RECT 1.985 2.975 2.155 3.615 ;
      RECT 2.385 0.765 2.465 0.935 ;
      RECT 2.845 2.465 2.925 2.635 ;
      RECT 3.305 0.765 3.385 0.935 ;
      RECT 3.365 2.975 3.535 3.615 ;
      RECT 3.825 0.085 3.995 2.195 ;
      RECT 3.825 3.285 3.995 5.355 ;
      RECT 4.285 0.085 4.455 2.205 ;
      RECT 4.285 3.365 4.455 5.355 ;
    LAYER met1 ;
      RECT 1.315 2.405 1.545 2.775 ;
      RECT 1.315 2.775 4.945 3.005 ;
      RECT 4.715 1.975 4.945 2.775 ;
      RECT 4.715 3.005 4.945 3.595 ;
  END
END dand3_2

MACRO dand4_2
  CLASS CORE ;
  FOREIGN dand4_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.385 0.935 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 2.465 2.845 2.635 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.765 3.305 0.935 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 3.745 4.165 4.075 4.335 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 2.465 3.765 2.635 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.875 5.375 2.205 ;
        RECT 5.205 3.365 5.375 4.375 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 5.980 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 6.170 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 5.980 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 5.980 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 3.285 0.775 5.355 ;
      RECT 1.265 2.465 1.595 2.635 ;
      RECT 1.985 1.185 2.155 2.805 ;
      RECT 1.985 2.805 5.225 2.975 ;
      RECT 1.985 2.975 2.155 3.615 ;
      RECT 2.385 0.765 2.465 0.935 ;
      RECT 2.845 2.465 2.925 2.635 ;
      RECT 3.305 0.765 3.385 0.935 ;
      RECT 3.765 2.465 3.845 2.635 ;
      RECT 3.825 2.975 3.995 3.615 ;
      RECT 4.285 0.085 4.455 2.195 ;
      RECT 4.285 3.285 4.455 5.355 ;
      RECT 4.745 0.085 4.915 2.205 ;
      RECT 4.745 3.365 4.915 5.355 ;
    LAYER met1 ;
      RECT 1.315 2.405 1.545 2.775 ;
      RECT 1.315 2.775 5.405 3.005 ;
      RECT 5.175 1.975 5.405 2.775 ;
      RECT 5.175 3.005 5.405 3.595 ;
  END
END dand4_2

MACRO dbuf_2
  CLASS CORE ;
  FOREIGN dbuf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.385 0.935 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.365 4.165 2.695 4.335 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.875 3.995 2.205 ;
        RECT 3.825 3.365 3.995 4.375 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 4.600 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 4.790 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 4.600 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 4.600 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 3.285 0.775 5.355 ;
      RECT 1.265 2.465 1.595 2.635 ;
      RECT 1.985 1.495 2.155 2.805 ;
      RECT 1.985 2.805 3.845 2.975 ;
      RECT 1.985 2.975 2.155 3.615 ;
      RECT 2.385 0.765 2.465 0.935 ;
      RECT 2.445 2.975 2.615 3.615 ;
      RECT 2.905 0.085 3.075 2.165 ;
      RECT 2.905 3.285 3.075 5.355 ;
      RECT 3.365 0.085 3.535 2.205 ;
      RECT 3.365 3.365 3.535 5.355 ;
    LAYER met1 ;
      RECT 1.315 2.405 1.545 2.775 ;
      RECT 1.315 2.775 4.025 3.005 ;
      RECT 3.795 1.975 4.025 2.775 ;
      RECT 3.795 3.005 4.025 3.595 ;
  END
END dbuf_2

MACRO dbuf_4
  CLASS CORE ;
  FOREIGN dbuf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.385 0.935 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.365 4.165 2.695 4.335 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.495 3.995 2.165 ;
        RECT 3.825 3.360 3.995 5.050 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 4.600 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 4.790 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 4.600 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 4.600 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 3.390 0.775 5.355 ;
      RECT 1.265 2.465 1.595 2.635 ;
      RECT 1.985 1.185 2.155 2.805 ;
      RECT 1.985 2.805 3.845 2.975 ;
      RECT 1.985 2.975 2.155 3.720 ;
      RECT 2.385 0.765 2.465 0.935 ;
      RECT 2.445 2.975 2.615 3.720 ;
      RECT 2.905 0.085 3.075 2.195 ;
      RECT 2.905 3.390 3.075 5.355 ;
      RECT 3.365 0.085 3.535 2.165 ;
      RECT 3.365 3.360 3.535 5.355 ;
    LAYER met1 ;
      RECT 1.315 2.405 1.545 2.775 ;
      RECT 1.315 2.775 4.025 3.005 ;
      RECT 3.795 1.935 4.025 2.775 ;
      RECT 3.795 3.005 4.025 3.590 ;
  END
END dbuf_4

MACRO dbuf_8
  CLASS CORE ;
  FOREIGN dbuf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.385 0.935 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.365 4.505 2.695 4.675 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.495 3.995 2.165 ;
        RECT 3.825 3.360 3.995 5.050 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 5.060 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 5.250 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 5.060 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 5.060 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 3.325 0.775 5.355 ;
      RECT 1.265 2.465 1.595 2.635 ;
      RECT 1.985 1.185 2.155 2.805 ;
      RECT 1.985 2.805 3.845 2.975 ;
      RECT 1.985 2.975 2.155 3.995 ;
      RECT 2.385 0.765 2.465 0.935 ;
      RECT 2.445 2.975 2.615 3.995 ;
      RECT 2.905 0.085 3.075 2.195 ;
      RECT 2.905 3.325 3.075 5.355 ;
      RECT 3.365 0.085 3.535 2.165 ;
      RECT 3.365 3.360 3.535 5.355 ;
      RECT 4.285 0.085 4.455 2.165 ;
      RECT 4.285 3.360 4.455 5.355 ;
    LAYER met1 ;
      RECT 1.315 2.405 1.545 2.775 ;
      RECT 1.315 2.775 4.025 3.005 ;
      RECT 3.795 1.935 4.025 2.775 ;
      RECT 3.795 3.005 4.025 3.590 ;
  END
END dbuf_8

MACRO dbufnf_2
  CLASS CORE ;
  FOREIGN dbufnf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.385 0.935 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.365 4.165 2.695 4.335 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.875 3.995 2.205 ;
        RECT 3.825 3.365 3.995 4.375 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 4.600 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 4.790 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 4.600 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 4.600 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 3.285 0.775 5.355 ;
      RECT 1.265 2.465 1.595 2.635 ;
      RECT 1.985 1.495 2.155 2.805 ;
      RECT 1.985 2.805 3.845 2.975 ;
      RECT 1.985 2.975 2.155 3.615 ;
      RECT 2.385 0.765 2.465 0.935 ;
      RECT 2.445 2.975 2.615 3.615 ;
      RECT 2.675 0.085 2.845 2.165 ;
      RECT 2.905 3.285 3.075 5.355 ;
      RECT 3.365 0.085 3.535 2.205 ;
      RECT 3.365 3.365 3.535 5.355 ;
    LAYER met1 ;
      RECT 1.315 2.405 1.545 2.775 ;
      RECT 1.315 2.775 4.025 3.005 ;
      RECT 3.795 1.975 4.025 2.775 ;
      RECT 3.795 3.005 4.025 3.595 ;
  END
END dbufnf_2

MACRO dbufnf_4
  CLASS CORE ;
  FOREIGN dbufnf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.385 0.935 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.365 4.165 2.695 4.335 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.495 3.995 2.165 ;
        RECT 3.825 3.360 3.995 5.050 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 4.600 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 4.790 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 4.600 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 4.600 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 3.390 0.775 5.355 ;
      RECT 1.265 2.465 1.595 2.635 ;
      RECT 1.985 1.185 2.155 2.805 ;
      RECT 1.985 2.805 3.845 2.975 ;
      RECT 1.985 2.975 2.155 3.720 ;
      RECT 2.385 0.765 2.465 0.935 ;
      RECT 2.445 2.975 2.615 3.720 ;
      RECT 2.675 0.085 2.845 2.195 ;
      RECT 2.905 3.390 3.075 5.355 ;
      RECT 3.365 0.085 3.535 2.165 ;
      RECT 3.365 3.360 3.535 5.355 ;
    LAYER met1 ;
      RECT 1.315 2.405 1.545 2.775 ;
      RECT 1.315 2.775 4.025 3.005 ;
      RECT 3.795 1.935 4.025 2.775 ;
      RECT 3.795 3.005 4.025 3.590 ;
  END
END dbufnf_4

MACRO dbufnf_8
  CLASS CORE ;
  FOREIGN dbufnf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.385 0.935 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.365 4.505 2.695 4.675 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.495 3.995 2.165 ;
        RECT 3.825 3.360 3.995 5.050 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 5.060 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 5.250 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 5.060 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 5.060 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 3.325 0.775 5.355 ;
      RECT 1.265 2.465 1.595 2.635 ;
      RECT 1.985 1.185 2.155 2.805 ;
      RECT 1.985 2.805 3.845 2.975 ;
      RECT 1.985 2.975 2.155 3.995 ;
      RECT 2.385 0.765 2.465 0.935 ;
      RECT 2.445 2.975 2.615 3.995 ;
      RECT 2.675 0.085 2.845 2.195 ;
      RECT 2.905 3.325 3.075 5.355 ;
      RECT 3.365 0.085 3.535 2.165 ;
      RECT 3.365 3.360 3.535 5.355 ;
      RECT 4.285 0.085 4.455 2.165 ;
      RECT 4.285 3.360 4.455 5.355 ;
    LAYER met1 ;
      RECT 1.315 2.405 1.545 2.775 ;
      RECT 1.315 2.775 4.025 3.005 ;
      RECT 3.795 1.935 4.025 2.775 ;
      RECT 3.795 3.005 4.025 3.590 ;
  END
END dbufnf_8

MACRO decap_12
  CLASS CORE SPACER ;
  FOREIGN decap_12 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 5.520 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.520 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 5.710 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 5.520 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 5.520 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.105 ;
      RECT 2.595 2.805 2.925 2.975 ;
      RECT 2.675 2.975 2.845 5.355 ;
      RECT 4.745 0.085 4.915 2.105 ;
  END
END decap_12

MACRO decap_4
  CLASS CORE SPACER ;
  FOREIGN decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 1.840 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 2.030 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 1.840 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 1.840 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.105 ;
      RECT 0.755 2.805 1.085 2.975 ;
      RECT 0.835 2.975 1.005 5.355 ;
      RECT 1.065 0.085 1.235 2.105 ;
  END
END decap_4

MACRO decap_8
  CLASS CORE SPACER ;
  FOREIGN decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 3.680 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 3.870 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 3.680 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 3.680 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.105 ;
      RECT 1.675 2.805 2.005 2.975 ;
      RECT 1.755 2.975 1.925 5.355 ;
      RECT 2.905 0.085 3.075 2.105 ;
  END
END decap_8

MACRO dlaunch_2
  CLASS CORE ;
  FOREIGN dlaunch_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.465 1.465 2.635 ;
    END
  END CLK
  PIN Q
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 1.005 0.935 ;
    END
  END Q
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.495 2.615 2.165 ;
        RECT 2.445 3.235 2.615 4.245 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 3.220 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 3.410 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 3.220 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 3.220 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 1.495 0.775 2.805 ;
      RECT 0.605 2.805 2.465 2.975 ;
      RECT 0.605 3.235 0.775 5.355 ;
      RECT 1.005 0.765 1.085 0.935 ;
      RECT 1.065 2.975 1.235 4.245 ;
      RECT 1.465 2.465 1.545 2.635 ;
      RECT 1.525 0.085 1.695 2.165 ;
      RECT 1.525 3.235 1.695 5.355 ;
      RECT 1.985 0.085 2.155 2.165 ;
      RECT 1.985 3.235 2.155 5.355 ;
    LAYER met1 ;
      RECT 2.415 1.935 2.645 3.465 ;
  END
END dlaunch_2

MACRO dor2_2
  CLASS CORE ;
  FOREIGN dor2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.385 0.935 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.765 3.765 0.935 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.365 4.165 2.695 4.335 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.875 5.375 2.205 ;
        RECT 5.205 3.365 5.375 4.375 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 5.980 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.980 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 6.170 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 5.980 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 5.980 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 3.285 0.775 5.355 ;
      RECT 1.265 2.465 1.595 2.635 ;
      RECT 1.985 1.495 2.155 2.805 ;
      RECT 1.985 2.805 5.225 2.975 ;
      RECT 1.985 2.975 2.155 3.615 ;
      RECT 2.385 0.765 2.465 0.935 ;
      RECT 2.905 0.085 3.075 2.165 ;
      RECT 2.905 3.285 3.075 5.355 ;
      RECT 3.765 0.765 3.845 0.935 ;
      RECT 3.825 1.495 3.995 2.805 ;
      RECT 3.825 2.975 3.995 3.615 ;
      RECT 4.745 0.085 4.915 2.205 ;
      RECT 4.745 3.365 4.915 5.355 ;
    LAYER met1 ;
      RECT 1.315 2.405 1.545 2.775 ;
      RECT 1.315 2.775 5.405 3.005 ;
      RECT 5.175 1.975 5.405 2.775 ;
      RECT 5.175 3.005 5.405 3.595 ;
  END
END dor2_2

MACRO dor4_2
  CLASS CORE ;
  FOREIGN dor4_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.385 0.935 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.765 3.765 0.935 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.765 5.145 0.935 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 2.365 4.165 2.695 4.335 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.125 0.765 6.525 0.935 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.965 1.875 8.135 2.205 ;
        RECT 7.965 3.365 8.135 4.375 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 8.740 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 8.740 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.740 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 8.930 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 8.740 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 8.740 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 3.285 0.775 5.355 ;
      RECT 1.265 2.465 1.595 2.635 ;
      RECT 1.985 1.495 2.155 2.805 ;
      RECT 1.985 2.805 7.985 2.975 ;
      RECT 1.985 2.975 2.155 3.615 ;
      RECT 2.385 0.765 2.465 0.935 ;
      RECT 2.905 0.085 3.075 2.165 ;
      RECT 2.905 3.285 3.075 5.355 ;
      RECT 3.765 0.765 3.845 0.935 ;
      RECT 3.825 1.495 3.995 2.805 ;
      RECT 3.825 2.975 3.995 3.615 ;
      RECT 4.745 1.495 4.915 2.805 ;
      RECT 4.745 2.975 4.915 3.615 ;
      RECT 5.145 0.765 5.225 0.935 ;
      RECT 5.665 0.085 5.835 2.165 ;
      RECT 5.665 3.285 5.835 5.355 ;
      RECT 6.525 0.765 6.605 0.935 ;
      RECT 6.585 1.495 6.755 2.805 ;
      RECT 6.585 2.975 6.755 3.615 ;
      RECT 7.505 0.085 7.675 2.205 ;
      RECT 7.505 3.365 7.675 5.355 ;
    LAYER met1 ;
      RECT 1.315 2.405 1.545 2.775 ;
      RECT 1.315 2.775 8.165 3.005 ;
      RECT 7.935 1.975 8.165 2.775 ;
      RECT 7.935 3.005 8.165 3.595 ;
  END
END dor4_2

MACRO fill_1
  CLASS CORE SPACER ;
  FOREIGN fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 0.460 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 0.650 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 0.460 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 0.460 5.525 ;
    END
  END VPWR
END fill_1

MACRO fill_2
  CLASS CORE SPACER ;
  FOREIGN fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 0.920 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 1.110 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 0.920 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 0.920 5.525 ;
    END
  END VPWR
END fill_2

MACRO fill_4
  CLASS CORE SPACER ;
  FOREIGN fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 1.840 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 2.030 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 1.840 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 1.840 5.525 ;
    END
  END VPWR
END fill_4

MACRO fill_8
  CLASS CORE SPACER ;
  FOREIGN fill_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 3.680 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 3.870 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 3.680 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 3.680 5.525 ;
    END
  END VPWR
END fill_8

MACRO inv_1
  CLASS CORE ;
  FOREIGN inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.250 1.235 3.240 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 1.840 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 2.030 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 1.840 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 1.840 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.260 ;
      RECT 0.605 3.235 0.775 5.355 ;
      RECT 1.065 1.590 1.235 2.250 ;
      RECT 1.065 3.240 1.235 4.245 ;
  END
END inv_1

MACRO inv_16
  CLASS CORE ;
  FOREIGN inv_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.465 3.995 2.635 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 5.060 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 5.250 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 5.060 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 5.060 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.105 ;
      RECT 0.605 3.360 0.775 5.355 ;
      RECT 1.065 1.095 1.235 2.465 ;
      RECT 1.065 2.635 1.235 5.050 ;
      RECT 1.525 0.085 1.695 2.105 ;
      RECT 1.525 3.360 1.695 5.355 ;
      RECT 1.985 1.095 2.155 2.465 ;
      RECT 1.985 2.635 2.155 5.050 ;
      RECT 2.445 0.085 2.615 2.105 ;
      RECT 2.445 3.360 2.615 5.355 ;
      RECT 2.905 1.095 3.075 2.465 ;
      RECT 2.905 2.635 3.075 5.050 ;
      RECT 3.365 0.085 3.535 2.105 ;
      RECT 3.365 3.360 3.535 5.355 ;
      RECT 3.825 1.095 3.995 2.465 ;
      RECT 3.825 2.635 3.995 5.050 ;
      RECT 4.285 0.085 4.455 2.105 ;
      RECT 4.285 3.360 4.455 5.355 ;
  END
END inv_16

MACRO inv_2
  CLASS CORE ;
  FOREIGN inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.250 1.235 3.240 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 1.840 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 2.030 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 1.840 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 1.840 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.105 ;
      RECT 0.605 3.360 0.775 5.355 ;
      RECT 1.065 1.095 1.235 2.250 ;
      RECT 1.065 3.240 1.235 5.050 ;
  END
END inv_2

MACRO inv_4
  CLASS CORE ;
  FOREIGN inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.250 1.235 3.240 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 2.300 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 2.490 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 2.300 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 2.300 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.105 ;
      RECT 0.605 3.360 0.775 5.355 ;
      RECT 1.065 1.095 1.235 2.250 ;
      RECT 1.065 3.240 1.235 5.050 ;
      RECT 1.525 0.085 1.695 2.105 ;
      RECT 1.525 3.360 1.695 5.355 ;
  END
END inv_4

MACRO inv_8
  CLASS CORE ;
  FOREIGN inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.465 2.155 2.635 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 3.220 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 3.410 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 3.220 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 3.220 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.105 ;
      RECT 0.605 3.360 0.775 5.355 ;
      RECT 1.065 1.095 1.235 2.465 ;
      RECT 1.065 2.635 1.235 5.050 ;
      RECT 1.525 0.085 1.695 2.105 ;
      RECT 1.525 3.360 1.695 5.355 ;
      RECT 1.985 1.095 2.155 2.465 ;
      RECT 1.985 2.635 2.155 5.050 ;
      RECT 2.445 0.085 2.615 2.105 ;
      RECT 2.445 3.360 2.615 5.355 ;
  END
END inv_8

MACRO tap_1
  CLASS CORE WELLTAP ;
  FOREIGN tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 0.460 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 0.460 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 0.460 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.145 0.085 0.315 0.855 ;
      RECT 0.145 4.585 0.315 5.355 ;
  END
END tap_1

MACRO tie_1
  CLASS CORE ;
  FOREIGN tie_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE vukka ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.805 0.855 2.975 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.250 1.235 2.635 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.350 2.760 0.350 ;
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 3.060 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.060 2.950 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.090 2.760 5.790 ;
      LAYER li1 ;
        RECT 0.000 5.355 2.760 5.525 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.605 0.085 0.775 2.205 ;
      RECT 0.855 2.805 1.695 2.975 ;
      RECT 1.065 1.875 1.235 2.250 ;
      RECT 1.235 2.465 1.545 2.635 ;
      RECT 1.525 2.975 1.695 3.615 ;
      RECT 1.985 3.285 2.155 5.355 ;
  END
END tie_1
END LIBRARY
