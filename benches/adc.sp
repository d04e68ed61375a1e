ITARO-FLIP converter at 15 MS/s, -1 dBFS at bin 19 of 64
.param tclk=20n
.param period={1/15meg}
.param fin={19/64/period}
.param tstop={tclk+74*period}
.include converter.inc
.end
