CEDRA dcop: operating point and headroom of the channel
Vdd vdd 0 {vdd}
.include benches/channel.inc

.control
op

* LEVELS
echo "v1_csa_v = $&v(in)"
echo "v1_shaper_v = $&v(xchannel.s)"
echo "lvl_v = $&v(xchannel.lvl)"
echo "baseline_v = $&v(xchannel.sh)"
echo "feedback_gate_line_v = $&v(xchannel.xcsa.xfb.line)"
echo "resistor_gate_line_v = $&v(xchannel.xshaper.xnet.gate)"
echo "output_gate_line_v = $&v(xchannel.xshaper.xnet.shgate)"
echo "coupled_gate_v = $&v(xchannel.xshaper.xnet.xgate)"
let offset = 1000 * (v(xchannel.xshaper.xnet.xgate) - v(xchannel.x) - v(xchannel.xshaper.xnet.gate) + v(xchannel.s))
echo "coupled_gate_offset_mv = $&offset"
let offset = 1000 * (v(xchannel.x) - v(xchannel.s))
echo "x_offset_mv = $&offset"
echo "hold_line_v = $&v(xchannel.xshaper.xnet.hold)"
let hold = 1e9 * @m.xchannel.xshaper.xnet.xnhold.msky130_fd_pr__nfet_01v8[id]
echo "hold_current_na = $&hold"
let preshift = v(xchannel.s) - v(xchannel.sh)
echo "preshift_v = $&preshift"
let offset = 1000 * (v(xchannel.s) - v(in))
echo "v1_difference_mv = $&offset"

* SATURATION MARGIN, |VDS| - |VDSAT|
let margin = abs(@m.xchannel.xcsa.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xcsa.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "csa_m1_margin_v = $&margin"
let margin = abs(@m.xchannel.xcsa.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xcsa.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "csa_m2_margin_v = $&margin"
let margin = abs(@m.xchannel.xcsa.xamp.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xcsa.xamp.xm3.msky130_fd_pr__nfet_01v8[vdsat])
echo "csa_m3_margin_v = $&margin"
let margin = abs(@m.xchannel.xcsa.xamp.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xcsa.xamp.xm4.msky130_fd_pr__nfet_01v8[vdsat])
echo "csa_m4_margin_v = $&margin"
let margin = abs(@m.xchannel.xshaper.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xshaper.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "shaper_m1_margin_v = $&margin"
let margin = abs(@m.xchannel.xshaper.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchannel.xshaper.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "shaper_m2_margin_v = $&margin"
let margin = abs(@m.xchannel.xshaper.xamp.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xshaper.xamp.xm3.msky130_fd_pr__nfet_01v8[vdsat])
echo "shaper_m3_margin_v = $&margin"
let margin = abs(@m.xchannel.xshaper.xamp.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xshaper.xamp.xm4.msky130_fd_pr__nfet_01v8[vdsat])
echo "shaper_m4_margin_v = $&margin"
let margin = abs(@m.xchannel.xcsa.xfb.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xcsa.xfb.xmp.msky130_fd_pr__pfet_01v8[vdsat])
echo "feedback_mirror_margin_v = $&margin"
let margin = abs(@m.xchannel.xshaper.xnet.xnrep.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xshaper.xnet.xnrep.msky130_fd_pr__nfet_01v8[vdsat])
echo "replica_sink_margin_v = $&margin"
let margin = abs(@m.xchannel.xshaper.xnet.xndio.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xshaper.xnet.xndio.msky130_fd_pr__nfet_01v8[vdsat])
echo "output_diode_sink_margin_v = $&margin"
let margin = abs(@m.xchannel.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
echo "bias_pmos_mirror_margin_v = $&margin"
let margin = abs(@m.xchannel.xbias.xmn5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xbias.xmn5.msky130_fd_pr__nfet_01v8[vdsat])
echo "bias_level_sink_margin_v = $&margin"
let margin = abs(@m.xchannel.xbias.xmn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xbias.xmn4.msky130_fd_pr__nfet_01v8[vdsat])
echo "bias_cascode_sink_margin_v = $&margin"

* SHAPER TIME CONSTANTS FROM THE SMALL-SIGNAL CONDUCTANCE OF EACH PAIR
* The follower half adds its gm, since its gate moves with the moving terminal.
let rd = 1 / (@m.xchannel.xshaper.xnet.xmrd1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xchannel.xshaper.xnet.xmrd2.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xchannel.xshaper.xnet.xmrd2.msky130_fd_pr__pfet_01v8_lvt[gm])
let ri = 1 / (@m.xchannel.xshaper.xnet.xmri1.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xchannel.xshaper.xnet.xmri2.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xchannel.xshaper.xnet.xmri2.msky130_fd_pr__pfet_01v8_lvt[gm])
let rd_kohm = rd / 1000
let ri_kohm = ri / 1000
echo "rd_kohm = $&rd_kohm"
echo "ri_kohm = $&ri_kohm"

* HEADROOM OF THE OUTPUT SWINGS
let down = v(xchannel.out) - 0.4 - abs(@m.xchannel.xcsa.xamp.xm4.msky130_fd_pr__nfet_01v8[vdsat]) - abs(@m.xchannel.xcsa.xamp.xm3.msky130_fd_pr__nfet_01v8[vdsat])
echo "csa_down_room_v = $&down"
let up = v(vdd) - abs(@m.xchannel.xshaper.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - abs(@m.xchannel.xshaper.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - v(xchannel.sh) - 0.32
echo "shaper_up_room_v = $&up"
.endc
.end
