* write bitline driver: both bitlines high while wen is low

.subckt writedriver d wen wbl wblb vddp vss
xinv d db vddp vss inv wn=0.42 wp=0.84

* nand drivers: 30 fF of bitline to the rail in about 0.3 ns at ss
xdrv_t wen db wbl vddp vss nand2 wn=1.26 wp=0.84
xdrv_c wen d wblb vddp vss nand2 wn=1.26 wp=0.84
.ends
