* The cells of this bench
.subckt pump vdd vss
.ends
