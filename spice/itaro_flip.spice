.subckt itaro_flip inp inn refp refn vcm ibias clk dclk b1h b1l b2h b2l b3h b3l b4h b4l b5h b5l b6h b6l
+ fh fm fl vdd vss
* CLOCKS AND BIAS
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb l1 l2 dclk vdd vss clock_gen
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdd vss bias_gen

* PIPELINE
* Odd stages and the flash sample on p1, even stages on p2.
xs1 inp inn r1p r1n refp refn vcm vcmi p1 p1b p1e p2 p2b l1 ib1 b1h b1l vdd vss stage1
xs2 r1p r1n r2p r2n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib2 b2h b2l vdd vss stage2
xs3 r2p r2n r3p r3n refp refn vcm vcmi p1 p1b p1e p2 p2b l1 ib3 b3h b3l vdd vss stage3
xs4 r3p r3n r4p r4n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib4 b4h b4l vdd vss stage3
xs5 r4p r4n r5p r5n refp refn vcm vcmi p1 p1b p1e p2 p2b l1 ib5 b5h b5l vdd vss stage3
xs6 r5p r5n r6p r6n refp refn vcm vcmi p2 p2b p2e p1 p1b l2 ib6 b6h b6l vdd vss stage3
xfl r6p r6n refp refn vcm p1e p1eb p2 p2b l1 fh fm fl vdd vss flash

* WIRE ESTIMATES
* Clock trunks run the length of the pipeline, about 600 um of met2 each.
cwp1 p1 vss 90f
cwp1b p1b vss 90f
cwp2 p2 vss 90f
cwp2b p2b vss 90f
cwp1e p1e vss 50f
cwp2e p2e vss 50f
cwl1 l1 vss 60f
cwl2 l2 vss 50f
cwrefp refp vss 120f
cwrefn refn vss 120f
cwvcm vcm vss 120f
cwvcmi vcmi vss 60f
.ends itaro_flip
