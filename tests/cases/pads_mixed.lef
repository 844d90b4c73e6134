# test case: two different pad widths: no single pad pitch
MACRO sg13g2_IOPadIn
  SIZE 80.000 BY 180.000 ;
END sg13g2_IOPadIn
MACRO sg13g2_IOPadOut4mA
  SIZE 75.000 BY 180.000 ;
END sg13g2_IOPadOut4mA
