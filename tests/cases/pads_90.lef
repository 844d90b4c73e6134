# test case: an IO LEF whose pads are 90 um wide (the template must follow the LEF, not a constant)
MACRO sg13g2_IOPadIn
  CLASS PAD INPUT ;
  SIZE 90.000 BY 180.000 ;
END sg13g2_IOPadIn
MACRO sg13g2_IOPadOut4mA
  SIZE 90.000 BY 180.000 ;
END sg13g2_IOPadOut4mA
MACRO sg13g2_Corner
  SIZE 180.000 BY 180.000 ;
END sg13g2_Corner
