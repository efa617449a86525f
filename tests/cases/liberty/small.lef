# Made-up macros for the LEF area reader
VERSION 5.7 ;
SITE smallsite
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END smallsite

MACRO small__inv_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE smallsite ;
  PIN A
    DIRECTION INPUT ;
  END A
END small__inv_2

MACRO small__nand2_1
  CLASS CORE ;
  SIZE 1.840 BY 2.000;
END small__nand2_1

MACRO small__nosize_1
  CLASS CORE ;
  SITE smallsite ;
END small__nosize_1

MACRO small__badsize_1
  CLASS CORE ;
  SIZE 1.840 2.720 ;
END small__badsize_1

MACRO small__twice_1
  SIZE 1.000 BY 1.000 ;
END small__twice_1

MACRO small__twice_1
  SIZE 2.000 BY 1.000 ;
END small__twice_1

MACRO small__zerowidth_1
  SIZE 0 BY 2.72 ;
END small__zerowidth_1

MACRO small__unclosed_1
  SIZE 1.000 BY 1.000 ;
