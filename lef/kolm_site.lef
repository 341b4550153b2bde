# Double-height site of the kolm library: two sky130_fd_sc_hd rows, VGND on both outer edges
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE kolm_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.44 ;
END kolm_dbl

END LIBRARY
