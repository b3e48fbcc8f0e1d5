VERSION 5.8 ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 160000 120000 ) ;
COMPONENTS 7 ;
    - u_aoi32_1_0 aoi32_1 + PLACED ( 72960 56700 ) FS ;
    - u_aoi32_1_1 aoi32_1 + PLACED ( 69600 56700 ) N ;
    - u_aoi32_1_2 aoi32_1 + PLACED ( 62880 68040 ) FN ;
    - u_oai32_1_0 oai32_1 + PLACED ( 62880 75600 ) S ;
    - FILLER_0_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 20160 20160 ) N ;
    - u_chain_1 sg13g2_dfrbp_1 + FIXED ( 23040 83160 ) FS ;
END COMPONENTS
END DESIGN
