* A bench that places the top cell
vdd vdd 0 1.8
xtop in out vdd top
