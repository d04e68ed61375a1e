ITARO-FLIP converter at 15 MS/s, -1 dBFS at bin 31 of 64, near Nyquist
.param tclk=20n
.param period={1/15meg}
.param fin={31/64/period}
.param tstop={tclk+82*period}
.include converter.inc
.end
