.subckt lazosc_squarer vdd vss en in clk
xstage vdd vss en in mid lazosc_sqin
xbuffer vdd vss en mid clk lazosc_sqbuf
.ends
