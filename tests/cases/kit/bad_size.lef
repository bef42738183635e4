VERSION 5.7 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END cell_a
MACRO cell_b
  SIZE 1.44 BX 3.78 ;
END cell_b
