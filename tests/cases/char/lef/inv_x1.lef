MACRO inv_x1
  CLASS CORE ;
  SIZE 1.92 BY 5.46 ;
END inv_x1
