ashtrack_lpf cutoff drift terms

* Trim code
.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* Supply and static trim pins
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}

* Bias core with both outputs loaded by an OTA, as in the filter
xcore vdd 0 trim0 trim1 trim2 trim3 ib1 ib2 lpf_bias_core

* OTA under test, inputs at 0.9 V with a differential AC drive, output held
* at 0.9 V through an ammeter
vcm cm 0 0.9
vinp inp cm dc 0 ac 0.5
vinn cm inn dc 0 ac 0.5
vout out 0 dc 0.9
xota vdd 0 ib1 inp inn out trim0 trim1 trim2 trim3 lpf_ota
xnext vdd 0 ib2 n1 next next trim0 trim1 trim2 trim3 lpf_ota
vn1 n1 0 0.9
cnext next 0 4p

* Replica of the reference diode M1 and M1T, gate copied from vbn by an ideal
* buffer so that its gm can be read without loading the loop. Test fixture
* only: it stands outside the core. Its sizes are copied from M1 and M1T of
* lpf_beta_ref, so change them with that schematic; replica_ua then stays
* equal to iref_ua, which shows that the copy still matches.
ecopy gate 0 xcore.vbn 0 1
vdrain rdrain gate dc 0
xrep1 rmid rgate 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036 sa=0 sb=0 sd=0
xrep1t rdrain rgate rmid 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=11.2 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98 nrd=0.0259 nrs=0.0259 sa=0 sb=0 sd=0
vgate rgate gate dc 0 ac 1

.control
op
let iref = @m.xcore.xref.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xref.xm2b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xref.xm2c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xref.xm2d.msky130_fd_pr__nfet_01v8_lvt[id]
let r_kohm = v(xcore.rs)/iref/1e3
let iref_ua = iref*1e6
let irep_ua = i(vdrain)*1e6
echo "iref_ua = $&iref_ua"
echo "replica_ua = $&irep_ua"
echo "r_kohm = $&r_kohm"
set r_text = "$&r_kohm"

* Terms of Gm over gm1: the B = 2 mirror ratio, the pair's gm against the
* reference unit's (the inversion-level term that cancels the resistor's
* coefficient), and the degeneration 1/(1 + x)
let mirror = (@m.xota.xmp3a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xota.xmp3b.msky130_fd_pr__pfet_01v8_lvt[id])/(2*@m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "mirror_ratio = $&mirror"
set mirror_text = "$&mirror"
set gm_pair_text = "$&@m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]"

* Transconductance of the OTA at 10 kHz and its phase at 1 MHz
ac lin 1 10k 10k
let gm_uav = mag(i(vout))*1e6
echo "gm_uav = $&gm_uav"
let gm1_uav = mag(i(vdrain))*1e6
let gm1r = gm1_uav*1e-6*$r_text*1e3
let ratio = gm_uav/gm1_uav
echo "gm1_uav = $&gm1_uav"
echo "gm1r = $&gm1r"
echo "gm_over_gm1 = $&ratio"
let pair_term = $gm_pair_text*1e6/gm1_uav
let degeneration = gm_uav/(2*$gm_pair_text*1e6*$mirror_text)
echo "pair_over_gm1 = $&pair_term"
echo "degeneration = $&degeneration"
set gm_text = "$&gm_uav"
ac lin 1 1meg 1meg
let phase_deg = ph(i(vout))*180/pi
let pole_mhz = 1/tan(-ph(i(vout)))
echo "gm_phase_deg = $&phase_deg"
echo "gm_pole_mhz = $&pole_mhz"
.endc
.end
