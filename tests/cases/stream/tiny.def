VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2880 5460 ) ;
COMPONENTS 2 ;
    - a inv_x1 + PLACED ( 0 0 ) N ;
    - b tap_x1 + PLACED ( 1920 0 ) N ;
END COMPONENTS
END DESIGN
