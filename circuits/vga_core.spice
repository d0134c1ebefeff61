* vga_core: four-quadrant multiplier of four composite cells
.subckt vga_core v1 v2 v3 v4 outa outb nb vdd vss

* outa pair
X1 v1 v3 outa nb vdd vss vga_cell
X4 v2 v4 outa nb vdd vss vga_cell

* outb pair
X2 v1 v4 outb nb vdd vss vga_cell
X3 v2 v3 outb nb vdd vss vga_cell
.ends vga_core
