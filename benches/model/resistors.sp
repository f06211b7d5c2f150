* RD AND RI STEPPED FROM THE CHANNEL'S OPERATING POINT
* X and then LIFT take one step a transient, each from the operating point, with S held. A step that
* came back from an earlier one would meet Rd's coupled gate pulled away through Mrestore. The shifted
* runs move S, X and LIFT together by the shift at the step's edge, as a pulse moves S, so the coupled
* gate and the gate line see the shift as fast as in a pulse. The step sizes and shifts come in pairs
* from steps.inc, which the model bench writes.
Vdd vdd 0 {vdd}
.include benches/bias.inc
Xbias iamp ifb ish bn bs bnd bp bc bleed lvl vdd 0 cedra_bias
Xnet out x s sh lift lvl bs ifb vdd 0 cedra_shnet
Xdac lift sh 0 0 0 0 0 vdd idac vdd 0 cedra_dac

* STEP AND COMMON SHIFT
Vstep step 0 pulse(0 0 {delay} {edge} {edge} 1 2)
Vcommon common 0 pulse(0 0 {delay} {edge} {edge} 1 2)

* PORTS
Vout out 0 {csa_out}
Vsh sh 0 {shaper_out}
Vs_level s_level 0 {shaper_in}
Es s_driven s_level common 0 1
Vs s s_driven 0
Vx_level x_level 0 {x_level}
Ex_common x_common x_level common 0 1
Ex x x_common step 0 1
Vlift_level lift_level 0 {lift_level}
Elift_common lift_common lift_level common 0 1
Elift lift lift_common step 0 0
.include steps.inc
.csparam delay = {delay}
.csparam edge = {edge}
.csparam length = {length}
.csparam before = {delay - edge}

.control
set wr_singlescale
set wr_vecnames
save v(x) v(s) v(lift) i(vs) i(ex) i(elift) v(xnet.xgate) v(xnet.shgate)

* GATES AT REST
op
print v(xnet.xgate) v(xnet.shgate)
destroy

foreach name rd ri
  let index = 0
  while index < length(sizes)
    let size = sizes[index]
    let shift = shifts[index]
    alter @vstep[pulse] = [ 0 $&size $&delay $&edge $&edge 1 2 ]
    alter @vcommon[pulse] = [ 0 $&shift $&delay $&edge $&edge 1 2 ]
    tran 0.5n $&length 0 1n
    echo step $name $&index size $&size shift $&shift
    meas tran xgate_before find v(xnet.xgate) at=$&before
    meas tran shgate_before find v(xnet.shgate) at=$&before
    wrdata resistor_{$name}_{$&index}.txt v(x) v(s) v(lift) i(vs) i(ex) i(elift) v(xnet.xgate) v(xnet.shgate)
    destroy
    setplot const
    let index = index + 1
  end

  * RI NEXT
  alter @ex[gain] = 0
  alter @elift[gain] = 1
end
.endc
.end
