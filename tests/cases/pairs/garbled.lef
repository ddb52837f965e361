# The macro's SIZE lacks its height.
VERSION 5.8 ;

MACRO short_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2 BY ;
END short_cell

END LIBRARY
