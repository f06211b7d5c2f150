CEDRA margins: saturation margins of the drawn cells' devices and the output headroom, on the schematic
Vdd vdd 0 {vdd}
.include benches/channel.inc

.control

* DEVICES
* Device names hold on the schematic only, so make dcop runs this bench with --schematic.
set margins = ( csa_m1_margin_v m.xchannel.xcsa.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt )
set margins = ( $margins csa_m2_margin_v m.xchannel.xcsa.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt )
set margins = ( $margins csa_m3_margin_v m.xchannel.xcsa.xamp.xm3.msky130_fd_pr__nfet_01v8 )
set margins = ( $margins csa_m4_margin_v m.xchannel.xcsa.xamp.xm4.msky130_fd_pr__nfet_01v8 )
set margins = ( $margins shaper_m1_margin_v m.xchannel.xshaper.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt )
set margins = ( $margins shaper_m2_margin_v m.xchannel.xshaper.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt )
set margins = ( $margins shaper_m3_margin_v m.xchannel.xshaper.xamp.xm3.msky130_fd_pr__nfet_01v8 )
set margins = ( $margins shaper_m4_margin_v m.xchannel.xshaper.xamp.xm4.msky130_fd_pr__nfet_01v8 )
set margins = ( $margins csa_bleed_margin_v m.xchannel.xcsa.xamp.xmb.msky130_fd_pr__nfet_01v8_lvt )
set margins = ( $margins shaper_bleed_margin_v m.xchannel.xshaper.xamp.xmb.msky130_fd_pr__nfet_01v8_lvt )
set margins = ( $margins feedback_mirror_margin_v m.xchannel.xcsa.xfb.xmp.msky130_fd_pr__pfet_01v8 )

* OUTPUT SWINGS
* The shaper swing is 80 fC at the largest gain the specification allows. The code's own shift is
* already in the operating point.
let csa_swing = 0.4
let shaper_swing = 80 * 3.45e-3

let supply = @vdd[dc]
foreach code 0 32 63

  * TRIM CODE
  foreach bit 0 1 2 3 4 5
    let level = supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vtrim{$bit} dc = $&level
  end

  op
  set figures = ( )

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

  * HEADROOM OF THE OUTPUT SWINGS
  let csa_down_room_v = csa_m3_margin_v + csa_m4_margin_v - csa_swing
  let shaper_up_room_v = shaper_m2_margin_v - shaper_swing
  set figures = ( $figures csa_down_room_v shaper_up_room_v )

  * PRINT
  * A failed let keeps the old value, so each figure starts from no value.
  foreach name $figures
    unlet value
    let value = $name
    echo "{$name}_code{$code} = $&value"
  end
  destroy all
end
.endc
.end
