ashtrack_lpf OTA limits in the filter bias

* Trim code, set by the calling script
.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* Supply and static trim pins
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}

* Bias core, placed first as in lpf_top
xcore vdd 0 trim0 trim1 trim2 trim3 ib1 ib2 lpf_bias_core

* OTA1 on ib1 and OTA2 on ib2, each driven differentially about its common
* mode, with its output held by a source that reads the output current
vcm1 cm1 0 dc 0.9 ac 0
vinp1 inp1 cm1 dc 0 ac 0.5
vinn1 cm1 inn1 dc 0 ac 0.5
vout1 out1 0 dc 0.9 ac 0
xota1 vdd 0 ib1 inp1 inn1 out1 trim0 trim1 trim2 trim3 lpf_ota

vcm2 cm2 0 dc 0.9 ac 0
vinp2 inp2 cm2 dc 0 ac 0.5
vinn2 cm2 inn2 dc 0 ac 0.5
vout2 out2 0 dc 0.9 ac 0
xota2 vdd 0 ib2 inp2 inn2 out2 trim0 trim1 trim2 trim3 lpf_ota

.control
save i(vout1) i(vout2) i(vinp1) i(vinn1) i(vinp2) i(vinn2)

* Keep loop vectors in the constant plot, because each analysis opens a new one
let w1meg = 2*pi*1e6
let cms = vector(3)
let cms[0] = 0.78
let cms[1] = 0.90
let cms[2] = 1.02
let index = 0
let step = 0
let half = 0
let negative = 0

* Pair bias at the 0.9 V common mode
op
foreach ota xota1 xota2
  let gmid = @m.{$ota}.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.{$ota}.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "gmid_{$ota} = $&gmid"
end

* Transconductance at 10 kHz with the outputs at AC ground
ac lin 1 10k 10k
let gm_now = real(i(vout1))
echo "gm_xota1 = $&gm_now"
let gm_now = real(i(vout2))
echo "gm_xota2 = $&gm_now"

* Phase of Gm at 1 MHz, and the input capacitance seen by each input
ac lin 1 1meg 1meg
let lag = -ph(i(vout1))*180/pi
echo "lag_deg_xota1 = $&lag"
let lag = -ph(i(vout2))*180/pi
echo "lag_deg_xota2 = $&lag"
let gm_now = mag(i(vout1))
echo "gm1meg_xota1 = $&gm_now"
let gm_now = mag(i(vout2))
echo "gm1meg_xota2 = $&gm_now"

* Common-mode Gm at 1 MHz, both inputs moving together. The current through
* the pair's source capacitance reaches both drains, and the output keeps the
* part that the inverting side's extra mirror delays.
alter vinp1 ac = 0
alter vinn1 ac = 0
alter vinp2 ac = 0
alter vinn2 ac = 0
alter vcm1 ac = 1
alter vcm2 ac = 1
ac lin 1 1meg 1meg
let gcm_now = mag(i(vout1))
echo "gcm_xota1 = $&gcm_now"
let gcm_phase = ph(i(vout1))*180/pi
echo "gcm_deg_xota1 = $&gcm_phase"
let gcm_now = mag(i(vout2))
echo "gcm_xota2 = $&gcm_now"
let gcm_phase = ph(i(vout2))*180/pi
echo "gcm_deg_xota2 = $&gcm_phase"
alter vcm1 ac = 0
alter vcm2 ac = 0

* Capacitance of each input with the other input and the output at AC ground
alter vinn1 ac = 0
alter vinn2 ac = 0
alter vinp1 ac = 1
alter vinp2 ac = 1
ac lin 1 1meg 1meg
let cap = -imag(i(vinp1))/w1meg
echo "cinp_xota1 = $&cap"
let cap = -imag(i(vinp2))/w1meg
echo "cinp_xota2 = $&cap"
alter vinp1 ac = 0
alter vinp2 ac = 0
alter vinn1 ac = 1
alter vinn2 ac = 1
ac lin 1 1meg 1meg
let cap = -imag(i(vinn1))/w1meg
echo "cinn_xota1 = $&cap"
let cap = -imag(i(vinn2))/w1meg
echo "cinn_xota2 = $&cap"

* Output conductance at 10 kHz and output capacitance at 1 MHz
alter vinn1 ac = 0
alter vinn2 ac = 0
alter vout1 ac = 1
alter vout2 ac = 1
ac lin 1 10k 10k
let go_now = -real(i(vout1))
echo "go_xota1 = $&go_now"
let go_now = -real(i(vout2))
echo "go_xota2 = $&go_now"
ac lin 1 1meg 1meg
let cap = -imag(i(vout1))/w1meg
echo "cout_xota1 = $&cap"
let cap = -imag(i(vout2))/w1meg
echo "cout_xota2 = $&cap"

* Saturation current at each input common mode. Each input steps away from
* the common mode by half of the differential, up to 0.5 V, and every step
* prints the output current and both pair currents, so that the script
* takes the current where the off device carries 1% of the tail.
while index < 3
  let cm_now = cms[index]
  alter vcm1 dc = cm_now
  alter vcm2 dc = cm_now
  if index = 0
    set tag = cm078
  end
  if index = 1
    set tag = cm090
  end
  if index = 2
    set tag = cm102
  end
  let step = 0
  while step < 17
    let half = 0.1 + 0.025*step
    alter vinp1 dc = half
    alter vinn1 dc = half
    alter vinp2 dc = half
    alter vinn2 dc = half
    op
    let current = i(vout1)
    let left = @m.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    let right = @m.xota1.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "switch xota1 $tag source $&half $&current $&left $&right"
    let current = i(vout2)
    let left = @m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    let right = @m.xota2.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "switch xota2 $tag source $&half $&current $&left $&right"
    let negative = -half
    alter vinp1 dc = negative
    alter vinn1 dc = negative
    alter vinp2 dc = negative
    alter vinn2 dc = negative
    op
    let current = -i(vout1)
    let left = @m.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    let right = @m.xota1.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "switch xota1 $tag sink $&half $&current $&left $&right"
    let current = -i(vout2)
    let left = @m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
    let right = @m.xota2.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "switch xota2 $tag sink $&half $&current $&left $&right"
    let step = step + 1
  end
  let index = index + 1
end

* Output swing about 0.9 V with the pair switched, one OTA at a time.
* Sweeps stop short of both rails, so a swing that reaches the end of its
* sweep is read as the sweep's span. The 90% point is interpolated between
* the 10 mV steps, and each step needs gmin stepping with the pair switched.
alter vcm1 dc = 0.9
alter vcm2 dc = 0.9
alter vinp1 dc = 0.4
alter vinn1 dc = 0.4
alter vinp2 dc = 0.4
alter vinn2 dc = 0.4
dc vout1 0.9 1.55 0.01
wrdata swing_source_xota1.txt i(vout1)
dc vout2 0.9 1.55 0.01
wrdata swing_source_xota2.txt i(vout2)
alter vinp1 dc = -0.4
alter vinn1 dc = -0.4
alter vinp2 dc = -0.4
alter vinn2 dc = -0.4
dc vout1 0.9 0.1 -0.01
wrdata swing_sink_xota1.txt i(vout1)
dc vout2 0.9 0.1 -0.01
wrdata swing_sink_xota2.txt i(vout2)
.endc
.end
