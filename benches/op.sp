Operating point of ldo_fbpec at one load and enable setting
* signoff supplies the models, the temperature, the cells and the
* parameters vdd, iload and en.

VIN vin 0 dc {vdd}
VEN en 0 dc {en*vdd}
VREF vref 0 dc 0.5625
xdut vin 0 vout vsense vref en ldo_fbpec

* VSENSE is tied to VOUT through a 0 V source, which reads the divider's
* current.
VSENSE vout vsense dc 0

* Load sink with compliance: a mirror from a bench supply, so that .op
* cannot find VOUT below ground
VLOAD load_supply 0 dc 1.2
ILOAD load_supply load_ref dc {iload}
XLOAD_REF load_ref load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4
XLOAD load_drain load_ref 0 0 sg13_lv_nmos w=40u l=0.5u ng=4

* The sink's own current is read and taken off VIN's. With no load it is
* the sink's leakage, about 0.85 uA at ff_hot.
VLOAD_SENSE vout load_drain dc 0

* R_t replica, to turn the drop across R_t into a current
xrt_replica replica replica_tap 0 0 ldo_rt
VREPLICA replica 0 dc 0.1

.nodeset v(xdut.xbias.nb)=0.19 v(xdut.xbias.pb)=0.87 v(xdut.xbias.pc)=0.52
+ v(xdut.xbias.nc)=0.44 v(xdut.xbias.su)=0.02 v(xdut.xbias.rt)=1.14
+ v(xdut.gate)=0.8 v(xdut.x)=0.84 v(vout)=0.9

* The drop across R_t is 50 to 80 mV under a node at VIN, so the default
* reltol would leave it some 0.3 percent off.
.options reltol=1e-5

.control
set num_threads=1
* A DC point that Newton's method cannot find is an error here. ngspice
* would otherwise take the end of a 10 us transient run from zero, which
* the loop's microampere currents do not settle in, and it goes on to the
* next analysis after a failed .op. So each .op is followed by a check
* that its plot holds a node voltage, and the run ends with an error
* without one.
optran 1 1 1 0 0 0
op
let dc_found = 0
let dc_found = length(v(vin)) gt 0
if dc_found = 0
  echo "error: .op found no DC point"
  quit 1
end

* The regulator's figures are printed only while the pass gate lies
* between 0.2 V and 50 mV under VIN. Outside that band the loop has lost
* control (gate at the sink's floor, or pass array off), and .op may have
* found a state that the bench does not mean.
define gate_in_band(gate, supply) (gate ge 0.2) & (supply - gate ge 0.05)
let gate_v = v(xdut.gate)
echo "gate_v = $&gate_v"
echo "x_v = $&v(xdut.x)"
echo "tail_v = $&v(xdut.tail)"
let regulating = gate_in_band(v(xdut.gate), v(vin))
if regulating
  let vout_v = v(vout)
  let load_ua = i(VLOAD_SENSE) * 1e6
  let iq_ua = -i(VIN) * 1e6 - load_ua
  let divider_ua = i(VSENSE) * 1e6
  echo "vout_v = $&vout_v"
  echo "iq_ua = $&iq_ua"
  echo "load_ua = $&load_ua"
  echo "divider_ua = $&divider_ua"
else
  echo "error: pass gate at $&gate_v V is outside 0.2 V to VIN minus 50 mV"
end

* bias core: the current in R_t
let r_t = -0.1 / i(VREPLICA)
let bias_ua = (v(vin) - v(xdut.xbias.rt)) / r_t * 1e6
echo "bias_ua = $&bias_ua"

* branch currents, summed over the fingers of each branch
let core_ua = @n.xdut.xbias.xn.xm1_1.nsg13_lv_nmos[ids] * 1e6
let pc_branch_ua = @n.xdut.xbias.xn.xm3_1.nsg13_lv_nmos[ids] * 1e6
let nc_branch_ua = @n.xdut.xbias.xp.xm3_1.nsg13_lv_pmos[ids] * 1e6
let tail_ua = 0
let sink_ua = 0
let finger = 1
while finger <= 4
  let tail_ua = tail_ua + @n.xdut.xbias.xn.xm4_{$&finger}.nsg13_lv_nmos[ids] * 1e6
  let sink_ua = sink_ua + @n.xdut.xbias.xsink.xm{$&finger}.nsg13_lv_nmos[ids] * 1e6
  let finger = finger + 1
end
let fbpec_bias_ua = (@n.xdut.xbias.xfbpec.xm1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xfbpec.xm2.nsg13_lv_nmos[ids]) * 1e6
let replica_bias_ua = @n.xdut.xbias.xn.xm7_1.nsg13_lv_nmos[ids] * 1e6
let startup_ua = (@n.xdut.xbias.xmb.xm1.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmb.xm2.nsg13_lv_pmos[ids]) * 1e6
let inject_ua = (@n.xdut.xbias.xms1.xm1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xms1.xm2.nsg13_lv_nmos[ids]) * 1e6
echo "core_ua = $&core_ua"
echo "pc_branch_ua = $&pc_branch_ua"
echo "nc_branch_ua = $&nc_branch_ua"
echo "tail_ua = $&tail_ua"
echo "sink_ua = $&sink_ua"
echo "fbpec_bias_ua = $&fbpec_bias_ua"
echo "replica_bias_ua = $&replica_bias_ua"
echo "startup_ua = $&startup_ua"
echo "inject_ua = $&inject_ua"

* The bias cell's own current from VIN: MP9, R_t (MP7 and MP6), MP10
* and MB. Its two FBPEC outputs draw through the FBPEC, and are counted
* there.
let bias_cell_ua = bias_ua + (@n.xdut.xbias.xp.xm1_1.nsg13_lv_pmos[ids] + @n.xdut.xbias.xp.xm3_1.nsg13_lv_pmos[ids]) * 1e6 + startup_ua
echo "bias_cell_ua = $&bias_cell_ua"

* Headroom (Vds minus Vdsat) of the cascodes and of the devices under them,
* then one bias_headroom_mv line for every device that carries a bias
* current. MD is left out because it sits in triode once the start-up is
* released, and MS1 because it is off.
let headroom_mp8_mv = (@n.xdut.xbias.xmp8.xm1.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmp8.xm1.nsg13_lv_pmos[vdss]) * 1000
let headroom_mp7_mv = (@n.xdut.xbias.xp.xm2_1.nsg13_lv_pmos[vds] - @n.xdut.xbias.xp.xm2_1.nsg13_lv_pmos[vdss]) * 1000
let headroom_mn9_mv = (@n.xdut.xbias.xmn9.xm1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xmn9.xm1.nsg13_lv_nmos[vdss]) * 1000
let headroom_mn10_mv = (@n.xdut.xbias.xn.xm2_1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xn.xm2_1.nsg13_lv_nmos[vdss]) * 1000
let headroom_sink_cascode_mv = (@n.xdut.xbias.xsink.xm1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xsink.xm1.nsg13_lv_nmos[vdss]) * 1000
let headroom_sink_mv = (@n.xdut.xbias.xn.xm5_1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xn.xm5_1.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_mp8_mv = $&headroom_mp8_mv"
echo "headroom_mp7_mv = $&headroom_mp7_mv"
echo "headroom_mn9_mv = $&headroom_mn9_mv"
echo "headroom_mn10_mv = $&headroom_mn10_mv"
echo "headroom_sink_cascode_mv = $&headroom_sink_cascode_mv"
echo "headroom_sink_mv = $&headroom_sink_mv"

* amplifier: pair, load, second stage
let headroom_pair_mv = (@n.xdut.xpair.xb1.nsg13_lv_nmos[vds] - @n.xdut.xpair.xb1.nsg13_lv_nmos[vdss]) * 1000
let headroom_load_mv = (@n.xdut.xload.xm2_1.nsg13_lv_pmos[vds] - @n.xdut.xload.xm2_1.nsg13_lv_pmos[vdss]) * 1000
let headroom_cs_mv = (@n.xdut.xcs.xm1.nsg13_lv_pmos[vds] - @n.xdut.xcs.xm1.nsg13_lv_pmos[vdss]) * 1000
let headroom_tail_mv = (@n.xdut.xbias.xn.xm4_1.nsg13_lv_nmos[vds] - @n.xdut.xbias.xn.xm4_1.nsg13_lv_nmos[vdss]) * 1000
echo "headroom_pair_mv = $&headroom_pair_mv"
echo "headroom_load_mv = $&headroom_load_mv"
echo "headroom_cs_mv = $&headroom_cs_mv"
echo "headroom_tail_mv = $&headroom_tail_mv"

* The pass array's and the second stage's currents, summed over fingers
let pass_ua = 0
let finger = 1
while finger le 144
  let pass_ua = pass_ua + @n.xdut.xmp.xm{$&finger}.nsg13_lv_pmos[ids] * 1e6
  let finger = finger + 1
end
let cs_ua = 0
let finger = 1
while finger le 4
  let cs_ua = cs_ua + @n.xdut.xcs.xm{$&finger}.nsg13_lv_pmos[ids] * 1e6
  let finger = finger + 1
end
echo "pass_ua = $&pass_ua"
echo "cs_ua = $&cs_ua"

* The FBPEC's current from VIN: the mirror (MP2 and its output), the
* replica's shunt device and the servo's set device. With EN high the
* FVF's and the replica's branches end in the bias cell's two sinks.
let fbpec_ua = 0
foreach device xmirror.xm1_1 xmirror.xm1_2 xmirror.xm2_1 xmirror.xm2_2 xmirror.xm2_3 xmirror.xm2_4 xmirror.xm2_5 xmirror.xm2_6 xmirror.xm2_7 xmirror.xm2_8 xmirror.xm2_9 xmirror.xm2_10 xmp2r.xm1 xmp2r.xm2 xmps.xm1 xmps.xm2
  let fbpec_ua = fbpec_ua + @n.xdut.xfbpec.{$device}.nsg13_lv_pmos[ids] * 1e6
end
echo "fbpec_ua = $&fbpec_ua"

* The sequencer's current from VIN: every device of the timer, the plate's
* copy and the logic whose drain or source is VIN, two fingers each.
* With EN high this is the timer's copy of the replica's current, which
* flows on through MTMD once C_t has run down, and the logic's leakage;
* with EN low it is leakage alone.
let sequencer_na = 0
foreach device xts xtr xplc xstp1 xstip xenip xswp1 xenbp1 xbiasp xfsp1 xfsp2 xfsbp xtlp xtlbp xhdp1
  let sequencer_na = sequencer_na + (abs(@n.xdut.xfbpec.{$device}.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xfbpec.{$device}.xm2.nsg13_lv_pmos[ids])) * 1e9
end
let sequencer_na = sequencer_na + (abs(@n.xdut.xfbpec.xstn3.xm1.nsg13_lv_nmos[ids]) + abs(@n.xdut.xfbpec.xstn3.xm2.nsg13_lv_nmos[ids])) * 1e9
echo "sequencer_na = $&sequencer_na"
* The timer's copy of the replica's current, the part of sequencer_na that
* is not leakage
let timer_copy_na = (abs(@n.xdut.xfbpec.xts.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xfbpec.xts.xm2.nsg13_lv_pmos[ids])) * 1e9
echo "timer_copy_na = $&timer_copy_na"

* DC current into the pass gate from everything but the channels of the
* second stage and the sink, by the sum of currents at the gate (DR14).
* The FBPEC reaches the gate only through C_B, so this is C_B's leakage,
* the pass array's gate current and the junction leakage of the two
* drains on the gate. Positive flows into the gate.
let gate_dc_na = (sink_ua - cs_ua) * 1e3
echo "gate_dc_na = $&gate_dc_na"

* Small-signal figures from the devices' own gm and gds, summed over the
* fingers of each side, which share their nodes. The sink's output
* resistance is that of a cascode, (gm + gmb + gds_c + gds_s) over
* (gds_c gds_s). The amplifier's DC gain is gm over the conductance at X
* (the pair's B side and the load's output side), times the second
* stage's gm over the conductance at the gate (its own gds and the sink).
let gm_pair = 0
let gds_pair = 0
let gm_cs = 0
let gds_cs = 0
let gm_cascode = 0
let gmb_cascode = 0
let gds_cascode = 0
let gds_sink = 0
let finger = 1
while finger le 4
  let gm_pair = gm_pair + @n.xdut.xpair.xb{$&finger}.nsg13_lv_nmos[gm]
  let gds_pair = gds_pair + @n.xdut.xpair.xb{$&finger}.nsg13_lv_nmos[gds]
  let gm_cs = gm_cs + @n.xdut.xcs.xm{$&finger}.nsg13_lv_pmos[gm]
  let gds_cs = gds_cs + @n.xdut.xcs.xm{$&finger}.nsg13_lv_pmos[gds]
  let gm_cascode = gm_cascode + @n.xdut.xbias.xsink.xm{$&finger}.nsg13_lv_nmos[gm]
  let gmb_cascode = gmb_cascode + @n.xdut.xbias.xsink.xm{$&finger}.nsg13_lv_nmos[gmb]
  let gds_cascode = gds_cascode + @n.xdut.xbias.xsink.xm{$&finger}.nsg13_lv_nmos[gds]
  let gds_sink = gds_sink + @n.xdut.xbias.xn.xm5_{$&finger}.nsg13_lv_nmos[gds]
  let finger = finger + 1
end
let gds_load = @n.xdut.xload.xm2_1.nsg13_lv_pmos[gds] + @n.xdut.xload.xm2_2.nsg13_lv_pmos[gds]
let g_sink = gds_cascode * gds_sink / (gm_cascode + gmb_cascode + gds_cascode + gds_sink)
let sink_rout_mohm = 1 / g_sink / 1e6
let amp1_gain_db = db(gm_pair / (gds_pair + gds_load))
let amp2_gain_db = db(gm_cs / (gds_cs + g_sink))
let amp_gain_db = amp1_gain_db + amp2_gain_db
let sink_share = g_sink / (gds_cs + g_sink)
echo "sink_rout_mohm = $&sink_rout_mohm"
echo "sink_share = $&sink_share"
echo "amp1_gain_db = $&amp1_gain_db"
echo "amp2_gain_db = $&amp2_gain_db"
echo "amp_gain_db = $&amp_gain_db"

foreach device xp.xm1_1.nsg13_lv_pmos xp.xm2_1.nsg13_lv_pmos xp.xm3_1.nsg13_lv_pmos xmp8.xm1.nsg13_lv_pmos xmp6.xm1.nsg13_lv_pmos xmb.xm1.nsg13_lv_pmos xn.xm1_1.nsg13_lv_nmos xn.xm2_1.nsg13_lv_nmos xn.xm3_1.nsg13_lv_nmos xn.xm4_1.nsg13_lv_nmos xn.xm5_1.nsg13_lv_nmos xn.xm6_1.nsg13_lv_nmos xn.xm7_1.nsg13_lv_nmos xfbpec.xm1.nsg13_lv_nmos xmn9.xm1.nsg13_lv_nmos xmn11.xm1.nsg13_lv_nmos xsink.xm1.nsg13_lv_nmos
  let bias_headroom_mv = (@n.xdut.xbias.{$device}[vds] - @n.xdut.xbias.{$device}[vdss]) * 1000
  echo "bias_headroom_mv = $&bias_headroom_mv"
end

* Line regulation: VOUT at VIN 1.1 V and 1.32 V, each with the gate check.
* Vectors belong to the plot of their own op, so the results are carried
* over in variables.
if regulating
  alter VIN dc = 1.1
  op
  let dc_found = 0
  let dc_found = length(v(vin)) gt 0
  if dc_found = 0
    echo "error: .op found no DC point"
    quit 1
  end
  set vout_low = $&v(vout)
  echo "vout_low_v = $vout_low"
  let in_band = gate_in_band(v(xdut.gate), v(vin))
  set low_in_band = $&in_band
  alter VIN dc = 1.32
  op
  let dc_found = 0
  let dc_found = length(v(vin)) gt 0
  if dc_found = 0
    echo "error: .op found no DC point"
    quit 1
  end
  echo "vout_high_v = $&v(vout)"
  let in_band = gate_in_band(v(xdut.gate), v(vin)) & $low_in_band
  if in_band
    let line_pct = abs(v(vout) - $vout_low) / 0.9 * 100
    echo "line_pct = $&line_pct"
  else
    echo "error: pass gate outside its band at VIN 1.1 V or 1.32 V"
  end
end
.endc
.end
