ashtrack_lpf OTA in its filter bias

* Trim code
.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}

* Supplies: the OTA under test has its own ammeter
vsupply vdd 0 {vdd}
vota vdd vdd_ota 0
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}

* Bias core with both outputs loaded by an OTA, as in the filter
xcore vdd 0 trim0 trim1 trim2 trim3 ib1 ib2 lpf_bias_core

* OTA under test: differential AC drive about the input common mode, output
* held at the same level through an ammeter, as the filter holds it at DC
vcm cm 0 0.9
vinp inp cm dc 0 ac 0.5
vinn cm inn dc 0 ac 0.5
vout out 0 dc 0.9 ac 0
xota vdd_ota 0 ib1 inp inn out trim0 trim1 trim2 trim3 lpf_ota

* Second OTA as the integrator that follows, on the other bias output
xnext vdd 0 ib2 n1 next next trim0 trim1 trim2 trim3 lpf_ota
vn1 n1 0 0.9
cnext next 0 4p

* Thermal voltage at the simulated temperature, for the weak-inversion margin
bthermal thermal 0 v = 8.617333e-5*(temper+273.15)
rthermal thermal 0 1meg

.control
save all
let cms = vector(3)
let cms[0] = 0.78
let cms[1] = 0.90
let cms[2] = 1.02
let index = 0
while index < 3
  let cm_now = cms[index]
  alter vcm dc = cm_now
  alter vout dc = cm_now
  let cm_mv = cm_now*1000
  echo "ota: input and output at $&cm_mv mV"
  if index = 0
    set tag = cm078
  end
  if index = 1
    set tag = cm090
  end
  if index = 2
    set tag = cm102
  end

  * Bias point, saturation margin of every device and mirror ratios
  op
  let idd_ota = i(vota)*1e6
  let gm1 = @m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let id1 = @m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let gmid1 = gm1/id1
  set gm_pair_text = "$&gm1"
  let ut = v(thermal)
  foreach device xm1 xm2 xmbc xmn1c xmn2c
    let sat_{$device} = abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  end
  foreach device xmt1 xmt2 xmb xmc xmn1 xmn2
    let sat_{$device} = abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  end
  foreach device xmpb xmp1 xmp2 xmp3a xmp3b xmp4a xmp4b xmp1c xmp2c xmp3c xmp3d xmp4c xmp4d
    let sat_{$device} = abs(@m.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  end

  * Devices meant for weak inversion also need 4 UT of Vds
  let least_weak = 1
  foreach device xmt1 xmt2 xmb xmc
    let weak = abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vds]) - 4*ut
    let weak_mv = weak*1000
    echo "weak_{$device}_mv_$tag = $&weak_mv"
    if weak < least_weak
      let least_weak = weak
    end
  end
  foreach device xm1 xm2
    let weak = abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - 4*ut
    let weak_mv = weak*1000
    echo "weak_{$device}_mv_$tag = $&weak_mv"
    if weak < least_weak
      let least_weak = weak
    end
  end
  let least_weak_mv = least_weak*1000
  echo "least_weak_mv_$tag = $&least_weak_mv"

  * Ratio of each B = 2 mirror against its diode, divided by B
  let mirror_p = (@m.xota.xmp3a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xota.xmp3b.msky130_fd_pr__pfet_01v8_lvt[id])/(2*@m.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
  let mirror_n = (@m.xota.xmp4a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xota.xmp4b.msky130_fd_pr__pfet_01v8_lvt[id])/(2*@m.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
  echo "mirror_p_$tag = $&mirror_p"
  echo "mirror_n_$tag = $&mirror_n"

  let tail_v = v(xota.s1)
  echo "gmid_pair_$tag = $&gmid1"
  echo "idd_ua_$tag = $&idd_ota"
  echo "tail_v_$tag = $&tail_v"
  let least = sat_xm1
  foreach device xm1 xm2 xmbc xmn1c xmn2c xmt1 xmt2 xmb xmc xmn1 xmn2 xmpb xmp1 xmp2 xmp3a xmp3b xmp4a xmp4b xmp1c xmp2c xmp3c xmp3d xmp4c xmp4d
    let this = sat_{$device}
    let this_mv = this*1000
    echo "sat_{$device}_mv_$tag = $&this_mv"
    if this < least
      let least = this
    end
  end
  let least_mv = least*1000
  echo "least_sat_mv_$tag = $&least_mv"

  * Transconductance at 10 kHz, output shorted to AC ground
  ac lin 1 10k 10k
  let gm_low = mag(i(vout))
  let gm_uav = gm_low*1e6
  echo "gm_uav_$tag = $&gm_uav"

  * Degeneration (gm + gmb) Rs of the pair, from its gm against Gm = 2 gm/(1 + x)
  let degeneration_x = 2*$gm_pair_text/gm_low - 1
  echo "degeneration_x_$tag = $&degeneration_x"
  set gm_text = "$&gm_low"

  * Phase of Gm at 1 MHz. The lag gives the single pole that would lag as
  * much, which is what moves Q.
  ac lin 1 1meg 1meg
  let gm_phase = ph(i(vout))
  let gm_phase_deg = gm_phase*180/pi
  let gm_pole_mhz = 1/tan(-gm_phase)
  echo "gm_phase_deg_$tag = $&gm_phase_deg"
  echo "gm_pole_mhz_$tag = $&gm_pole_mhz"

  * Output conductance with the inputs at AC ground
  alter vout ac = 1
  alter vinp ac = 0
  alter vinn ac = 0
  ac lin 1 10k 10k
  let go_now = -real(i(vout))
  let go_uav = go_now*1e6
  let gain_db = 20*log10($gm_text/go_now)
  echo "go_uav_$tag = $&go_uav"
  echo "gain_db_$tag = $&gain_db"
  alter vout ac = 0
  alter vinp ac = 0.5
  alter vinn ac = 0.5
  let index = index + 1
end
.endc
.end
