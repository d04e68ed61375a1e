.subckt stage2 vinp vinn voutp voutn refp refn vcm vcmi ps psb pse ph phb lat ib qh ql vdd vss
* MDAC
* xp takes the caps that sample vinp and feeds the OTA's inverting input, so Cf_p flips onto voutp.
xcaps xp xn bap bbp bfp ban bbn bfn caps2
xsw vinp vinn bap bbp bfp ban bbn bfn xp xn voutp voutn refp refn vcmi ps psb pse ph phb
+ ahi ahib alo alob bhi bhib blo blob vdd vss switches2
xota xn xp voutp voutn cmc vbpref ib ps vdd vss ota2
xcmfb voutp voutn cmc vbpref vcm ps psb ph phb vdd vss cmfb2

* SUB-ADC AND DECODE
xcmph vinp vinn vcm vcm refp refn pse lat qh qhb vdd vss comparator
xcmpl vinp vinn vcm vcm refn refp pse lat ql qlb vdd vss comparator
xdac qh qhb ql qlb ph ahi ahib alo alob bhi bhib blo blob vdd vss dac_logic

* WIRE ESTIMATES
cwxp xp vss 3f
cwxn xn vss 3f
cwinp vinp vss 20f
cwinn vinn vss 20f
cwoutp voutp vss 20f
cwoutn voutn vss 20f
cwbfp bfp vss 4f
cwbfn bfn vss 4f
cwqh qh vss 10f
cwql ql vss 10f
.ends stage2
