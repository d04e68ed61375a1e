Stage 1 switch on-resistance and input tracking delay
.param refp_level=1.3 refn_level=0.5 vcmi_level=0.25

vdd vdd 0 {vdd}
vnode node 0 0.9
vcmi vcmi 0 {vcmi_level}

* SAMPLE PHASE
Xsample node node sbap sbbp sbfp sban sbbn sbfn sxp sxn soutp node node node vcmi
+ vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 switches1
vap sbap node 1m
vbp sbbp node 1m
vfp sbfp node 1m
van sban node 1m
vbn sbbn node 1m
vfn sbfn node 1m
vrp sxp vcmi 1m
vrn sxn vcmi 1m
vsh soutp node 1m

* HOLD PHASE, DAC ON REFP
Xrefp hrefp hrefp hbap hbbp hbfp hban hbbn hbfn hrefp hrefp node node hrefp hrefp hrefp
+ 0 vdd 0 vdd 0 0 0 0 0 0 0 0 0 vdd 0 switches1
vhrefp hrefp 0 {refp_level}
vhap hbap hrefp -1m
vhbp hbbp hrefp -1m
vhan hban hrefp -1m
vhbn hbbn hrefp -1m
vflp hbfp node 1m
vfln hbfn node 1m

* HOLD PHASE, DAC ON REFN
Xrefn lrefn lrefn lbap lbbp lrefn lban lbbn lrefn lrefn lrefn lrefn lrefn lrefn lrefn lrefn
+ 0 vdd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 switches1
vlrefn lrefn 0 {refn_level}
vlap lbap lrefn 1m
vlbp lbbp lrefn 1m
vlan lban lrefn 1m
vlbn lbbn lrefn 1m

* TRACKING NETWORK
Xtrack tin tin tap tbp tfp tan tbn tfn txp txn toutp toutn tin tin vcmi
+ vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 switches1
vtin tin 0 dc 0.9 ac 1
Xcaps txp txn tap tbp tfp tan tbn tfn caps1
Rtout toutp toutn 1k
Rtoutn toutn 0 1meg

.control
save i(vap) i(vbp) i(vfp) i(van) i(vbn) i(vfn) i(vsh) i(vflp) i(vfln) i(vrp) i(vrn)
+ i(vhap) i(vhbp) i(vhan) i(vhbn) i(vlap) i(vlbp) i(vlan) i(vlbn) v(node)
+ v(tap) v(tbp) v(tfp) v(txp)
dc vnode 0.45 1.35 0.005

* INPUT AND FLIP
* Each switch's time constant takes the capacitor it charges: 100 fF for a Cs half, 200 fF for Cf.
let input_range = (v(node) ge 0.499) * (v(node) le 1.301)
let ron = vector(8)
let ron[0] = vecmax(input_range*1m/abs(i(vap)))
let ron[1] = vecmax(input_range*1m/abs(i(vbp)))
let ron[2] = vecmax(input_range*1m/abs(i(vfp)))
let ron[3] = vecmax(input_range*1m/abs(i(van)))
let ron[4] = vecmax(input_range*1m/abs(i(vbn)))
let ron[5] = vecmax(input_range*1m/abs(i(vfn)))
let ron[6] = vecmax(1m/abs(i(vflp)))
let ron[7] = vecmax(1m/abs(i(vfln)))
let load = vector(8)
let load[0] = 100f
let load[1] = 100f
let load[2] = 200f
let load[3] = 100f
let load[4] = 100f
let load[5] = 200f
let load[6] = 200f
let load[7] = 200f
let tau = ron*load*1e12
let ron_max = vecmax(ron)
let ron_flip = vecmax(ron[6,7])
let tau_max = vecmax(tau)
let ron_short = vecmax(1m/abs(i(vsh)))

* DAC AND RESET
let rdp = vector(4)
let rdp[0] = 1m/abs(i(vhap)[0])
let rdp[1] = 1m/abs(i(vhbp)[0])
let rdp[2] = 1m/abs(i(vhan)[0])
let rdp[3] = 1m/abs(i(vhbn)[0])
let rdn = vector(4)
let rdn[0] = 1m/abs(i(vlap)[0])
let rdn[1] = 1m/abs(i(vlbp)[0])
let rdn[2] = 1m/abs(i(vlan)[0])
let rdn[3] = 1m/abs(i(vlbn)[0])
let ron_refp = vecmax(rdp)
let ron_refn = vecmax(rdn)
let rrs = vector(2)
let rrs[0] = 1m/abs(i(vrp)[0])
let rrs[1] = 1m/abs(i(vrn)[0])
let ron_reset = vecmax(rrs)
echo "ron_max_ohm = $&ron_max"
echo "tau_max_ps = $&tau_max"
echo "ron_flip_max_ohm = $&ron_flip"
echo "ron_refp_max_ohm = $&ron_refp"
echo "ron_refn_max_ohm = $&ron_refn"
echo "ron_reset_ohm = $&ron_reset"
echo "ron_short_max_ohm = $&ron_short"

* TRACKING DELAY
set level = 0.5
set tmin = 1
set tmax = 0
while $level < 1.305
  alter vtin dc = $level
  ac lin 1 10meg 10meg
  let phase_a = ph(v(tap) - v(txp))
  let phase_b = ph(v(tbp) - v(txp))
  let phase_f = ph(v(tfp) - v(txp))
  let delays = vector(3)
  let delays[0] = -real(phase_a)/(2*3.14159265*10e6)
  let delays[1] = -real(phase_b)/(2*3.14159265*10e6)
  let delays[2] = -real(phase_f)/(2*3.14159265*10e6)
  let low = vecmin(delays)
  let high = vecmax(delays)
  if low < $tmin
    set tmin = "$&low"
  end
  if high > $tmax
    set tmax = "$&high"
  end
  let next = $level + 0.01
  set level = "$&next"
  destroy
end
let spread = ($tmax - $tmin)*1e12
let delay_max = $tmax*1e12
echo "tracking_spread_ps = $&spread"
echo "tracking_delay_max_ps = $&delay_max"
.endc
.end
