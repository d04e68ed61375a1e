.subckt flash vinp vinn refp refn vcm pe peb pr prb lat qh qm ql vdd vss
* COMPARATORS
* The outer thresholds swing Cth by the full reference, so they sit at +-Vref/2. The comparators
* take only the early phase, so peb, pr and prb are not connected inside.
xcmph vinp vinn refn refp refp refn pe lat qh qhb vdd vss comparator
xcmpm vinp vinn vcm vcm vcm vcm pe lat qm qmb vdd vss comparator
xcmpl vinp vinn refp refn refn refp pe lat ql qlb vdd vss comparator

* WIRE ESTIMATES
cwinp vinp vss 15f
cwinn vinn vss 15f
cwqh qh vss 10f
cwqm qm vss 10f
cwql ql vss 10f
.ends flash
