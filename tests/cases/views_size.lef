# Cell LEF for the views tests: one macro with its SIZE
VERSION 5.7 ;
MACRO aoi32_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.71 0.675 2.505 0.935 ;
    END
  END Y
END aoi32_1
END LIBRARY
