* ==============================================================================
* bitcell_half.sp  Half of the six-transistor bitcell
* ==============================================================================
* The read-margin bench opens the cell's loop on this subcircuit, which stays
* a schematic when the whole bitcell is simulated from its extracted layout.
* Its devices equal the drawn ones, and a DC margin sees no wiring capacitance.

* ------------------------------------------------------------------------------
* Half cell: inverter in -> out, pass gate out <-> bit
* ------------------------------------------------------------------------------
* Drain areas take a 0.29 um diffusion extension on every device.
.subckt bitcell_half in out bit wl vdd vss
* PU: L 0.30, because a minimum-L pfet leaks about 8 nA at ff and 105 C.
* It also stays weaker than PG, so the write path wins.
xpu  out in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PD: W/L 5.7 against PG 2.3 gives cell ratio 2.4. Narrowed from 1.0 um so
* the drawn cell fits 8 um2; read SNM keeps a wide margin.
xpd  out in  vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.247 as=0.247 pd=2.28 ps=2.28
* PG: minimum width sets the read current, L 0.18 lifts the cell ratio
xpg  bit wl  out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bitcell_half
