CEDRA dcop: operating point of the channel at trim codes 0, 32 and 63
Vdd vdd 0 {vdd}
.include benches/channel.inc

.control

* NODES AND DEVICES
* Each line pairs a figure with the node or the device that it reads. The drawn cells, cedra_amp and
* cedra_fb, are read at their labelled nets only, since extraction renumbers their devices. Their
* device margins are in the margins bench, which runs on the schematic.
set levels = ( v1_csa_v in )
set levels = ( $levels v1_shaper_v xchannel.s )
set levels = ( $levels x_v xchannel.x )
set levels = ( $levels lvl_v xchannel.lvl )
set levels = ( $levels baseline_v xchannel.sh )
set levels = ( $levels lift_v xchannel.lift )
set levels = ( $levels feedback_gate_line_v xchannel.xcsa.xfb.line )
set levels = ( $levels csa_input_drain_v xchannel.xcsa.xamp.d1 )
set levels = ( $levels csa_source_drain_v xchannel.xcsa.xamp.d4 )
set levels = ( $levels csa_bleed_source_v xchannel.xcsa.xamp.sb )
set levels = ( $levels shaper_input_drain_v xchannel.xshaper.xamp.d1 )
set levels = ( $levels shaper_source_drain_v xchannel.xshaper.xamp.d4 )
set levels = ( $levels shaper_bleed_source_v xchannel.xshaper.xamp.sb )
set levels = ( $levels resistor_gate_line_v xchannel.xshaper.xnet.gate )
set levels = ( $levels output_gate_line_v xchannel.xshaper.xnet.shgate )
set levels = ( $levels coupled_gate_v xchannel.xshaper.xnet.xgate )
set levels = ( $levels hold_line_v xchannel.xshaper.xnet.hold )
set margins = ( replica_sink_margin_v m.xchannel.xshaper.xnet.xnrep.msky130_fd_pr__nfet_01v8 )
set margins = ( $margins output_diode_sink_margin_v m.xchannel.xshaper.xnet.xndio.msky130_fd_pr__nfet_01v8 )
set margins = ( $margins preshift_source_margin_v m.xchannel.xdac.xpreshift_source.msky130_fd_pr__pfet_01v8_lvt )
set margins = ( $margins preshift_return_margin_v m.xchannel.xdac.xpreshift_return.msky130_fd_pr__nfet_01v8 )
set margins = ( $margins scale_source_margin_v m.xchannel.xdac.xscale_source.msky130_fd_pr__pfet_01v8 )
set margins = ( $margins dac_sink_margin_v m.xchannel.xdac.xsink5_1.msky130_fd_pr__nfet_01v8 )
set margins = ( $margins diode_feed_margin_v m.xchannel.xshaper.xnet.xplift.msky130_fd_pr__pfet_01v8 )
set margins = ( $margins bias_pmos_mirror_margin_v m.xchannel.xbias.xmp2.msky130_fd_pr__pfet_01v8 )
set margins = ( $margins bias_level_sink_margin_v m.xchannel.xbias.xmn5.msky130_fd_pr__nfet_01v8 )
set margins = ( $margins bias_level_copy_sink_margin_v m.xchannel.xbias.xmn4.msky130_fd_pr__nfet_01v8 )
set margins = ( $margins bias_cascode_sink_margin_v m.xchannel.xbias.xmn8.msky130_fd_pr__nfet_01v8 )
set margins = ( $margins bleed_feed_sink_margin_v m.xchannel.xbias.xmn9.msky130_fd_pr__nfet_01v8 )
set hold_device = m.xchannel.xshaper.xnet.xnhold.msky130_fd_pr__nfet_01v8
set rd_fixed = m.xchannel.xshaper.xnet.xmrd1.msky130_fd_pr__pfet_01v8_lvt
set rd_follower = m.xchannel.xshaper.xnet.xmrd2.msky130_fd_pr__pfet_01v8_lvt
set ri_fixed = m.xchannel.xshaper.xnet.xmri1.msky130_fd_pr__pfet_01v8_lvt
set ri_follower = m.xchannel.xshaper.xnet.xmri2.msky130_fd_pr__pfet_01v8_lvt

* FIGURES ALSO PRINTED WITHOUT THE CODE
set judged = ( output_diode_sink_margin_v )

let supply = @vdd[dc]
foreach code 0 32 63

  * TRIM CODE
  foreach bit 0 1 2 3 4 5
    let level = supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vtrim{$bit} dc = $&level
  end

  op
  set figures = ( )

  * LEVELS
  let index = 1
  while index < $#levels
    let next = index + 1
    set name = $levels[$&index]
    set node = $levels[$&next]
    let $name = v($node)
    set figures = ( $figures $name )
    let index = index + 2
  end
  let coupled_gate_offset_mv = 1000 * (coupled_gate_v - x_v - resistor_gate_line_v + v1_shaper_v)
  let x_offset_mv = 1000 * (x_v - v1_shaper_v)
  let preshift_v = v1_shaper_v - baseline_v
  let v1_difference_mv = 1000 * (v1_shaper_v - v1_csa_v)
  let hold_current_na = 1e9 * @{$hold_device}[id]
  set figures = ( $figures coupled_gate_offset_mv x_offset_mv preshift_v v1_difference_mv hold_current_na )

  * SATURATION MARGIN, |VDS| - |VDSAT|
  let index = 1
  while index < $#margins
    let next = index + 1
    set name = $margins[$&index]
    set device = $margins[$&next]
    let $name = abs(@{$device}[vds]) - abs(@{$device}[vdsat])
    set figures = ( $figures $name )
    let index = index + 2
  end

  * SHAPER TIME CONSTANTS FROM THE SMALL-SIGNAL CONDUCTANCE OF EACH PAIR
  * The follower half adds its gm, since its gate moves with the moving terminal.
  let rd_kohm = 1e-3 / (@{$rd_fixed}[gds] + @{$rd_follower}[gds] + @{$rd_follower}[gm])
  let ri_kohm = 1e-3 / (@{$ri_fixed}[gds] + @{$ri_follower}[gds] + @{$ri_follower}[gm])
  set figures = ( $figures rd_kohm ri_kohm )

  * PRINT
  * A failed let keeps the old value, so each figure starts from no value.
  foreach name $figures
    unlet value
    let value = $name
    echo "{$name}_code{$code} = $&value"
  end
  foreach name $judged
    unlet value
    let value = $name
    echo "$name = $&value"
  end
  destroy all
end
.endc
.end
