# Layer values for the strap count's tests, written here in the tech LEF's form.
LAYER li1
  RESISTANCE RPERSQ 12.0 ;
END li1
LAYER mcon
  RESISTANCE 20.0 ;
  DCCURRENTDENSITY AVERAGE 0.4 ; # mA per cut
END mcon
LAYER met1
  RESISTANCE RPERSQ 0.1 ;
  DCCURRENTDENSITY AVERAGE 3.0 ;
END met1
LAYER via
  RESISTANCE 10.0 ;
  DCCURRENTDENSITY AVERAGE 0.3 ;
END via
LAYER met2
  RESISTANCE RPERSQ 0.1 ;
  DCCURRENTDENSITY AVERAGE 3.0 ;
END met2
LAYER via2
  RESISTANCE 10.0 ;
  DCCURRENTDENSITY AVERAGE 0.5 ;
END via2
LAYER met3
  RESISTANCE RPERSQ 0.05 ;
  DCCURRENTDENSITY AVERAGE 7.0 ;
END met3
LAYER via3
  RESISTANCE 8.0 ;
  DCCURRENTDENSITY AVERAGE 0.5 ;
END via3
LAYER met4
  RESISTANCE RPERSQ 0.05 ;
  DCCURRENTDENSITY AVERAGE 7.0 ;
END met4
