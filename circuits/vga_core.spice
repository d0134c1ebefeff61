* vga_core: four-quadrant multiplier of four composite cells
.subckt vga_core v1 v2 v3 v4 outa outb nb vdd vss

* outa pair
X1 v1 v3 outa nb vdd vss vga_cell
X4 v2 v4 outa nb vdd vss vga_cell

* outb pair
X2 v1 v4 outb nb vdd vss vga_cell
X3 v2 v3 outb nb vdd vss vga_cell

Cw_v1 v1 vss 10f ; estimated wire load
Cw_v2 v2 vss 10f ; estimated wire load
Cw_v3 v3 vss 10f ; estimated wire load
Cw_v4 v4 vss 10f ; estimated wire load
Cw_outa outa vss 20f ; estimated wire load
Cw_outb outb vss 20f ; estimated wire load
.ends vga_core
