.subckt flash vinp vinn refp refn vcm pt ptb pr prb lat qh qm ql vdd vss
* COMPARATORS
* The outer thresholds swing Cth by the full reference, so they sit at +-Vref/2.
xcmph vinp vinn refp refn refn refp vcm pt ptb pr prb lat qh qhb vdd vss comparator
xcmpm vinp vinn vcm vcm vcm vcm vcm pt ptb pr prb lat qm qmb vdd vss comparator
xcmpl vinp vinn refn refp refp refn vcm pt ptb pr prb lat ql qlb vdd vss comparator

* WIRE ESTIMATES
cwinp vinp vss 15f
cwinn vinn vss 15f
cwqh qh vss 10f
cwqm qm vss 10f
cwql ql vss 10f
.ends flash
