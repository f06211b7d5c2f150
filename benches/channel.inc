* CHANNEL WITH ITS BENCH SOURCES
.include cells/cedra_channel.spice
.include benches/sources.inc
Xchannel in hit vth trim0 trim1 trim2 trim3 trim4 trim5 iamp ifb ish idac vdd 0 cedra_channel
