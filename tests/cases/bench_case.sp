arnbg bench case: the plots' deck builder
.include ../design/arnbg.spice

vsup sup 0 dc {vdd} ac 1
xdut vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 arnbg

.control
op
echo figure = 1
.endc
.end
