SITE asap7sc7p5t
 CLASS CORE ;
 SIZE 0.054 BY 0.270 ;
END asap7sc7p5t

MACRO TESTINV_nokit
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ;
  SITE asap7sc7p5t ;
END TESTINV_nokit

MACRO TESTWIDE_nokit
  CLASS CORE ;
  SIZE 0.378 BY 0.27 ;
  SITE asap7sc7p5t ;
END TESTWIDE_nokit

MACRO TESTBADWIDTH_nokit
  CLASS CORE ;
  SIZE 0.108 BY 0.27 ;
  SITE asap7sc7p5t ;
END TESTBADWIDTH_nokit
