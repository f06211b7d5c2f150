* cedra model bench, channel_code32
.include "/work/main/build/swap/tt/spec/model/tt/header.spice"
.include "/work/main/build/swap/tt/spec/model/tt/cells.spice"
.param charge = 5e-14
.param start = 2e-07
.param length = 3.4e-06
.param step = 5e-10
.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
.param bit3 = 0
.param bit4 = 0
.param bit5 = 1
.include "/work/main/benches/model/channel.sp"
.end
