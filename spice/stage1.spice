.subckt stage1 vinp vinn voutp voutn refp refn vcm vcmi ps psb pse ph phb lat ib qh ql vdd vss
* MDAC
* xp takes the caps that sample vinp and feeds the OTA's inverting input, so Cf_p flips onto voutp.
xcaps xp xn bap bbp bfp ban bbn bfn caps1
xsw vinp vinn bap bbp bfp ban bbn bfn xp xn voutp voutn refp refn vcmi ps psb pse ph phb
+ ahi ahib alo alob bhi bhib blo blob vdd vss switches1
xota xn xp voutp voutn cmc vbpref ib ps vdd vss ota1
xcmfb voutp voutn cmc vbpref vcm ps psb ph phb vdd vss cmfb1

* SUB-ADC AND DECODE
xcmph vinp vinn vcm vcm refp refn pse lat qh qhb vdd vss comparator
xcmpl vinp vinn vcm vcm refn refp pse lat ql qlb vdd vss comparator
xdac qh qhb ql qlb ph ahi ahib alo alob bhi bhib blo blob vdd vss dac_logic

.ends stage1
