* rowtile_drive: the drawn row tile driving one row of cells
.include ../cells/jervale_bitcell.spice

* supply
Vdd VDD 0 {vdd}

* inputs through 1 kOhm with 100 ps edges
* cases: selected row with a WWLEN pulse (2 to 6 ns), selected with an RWLEN pulse (9 to 13 ns),
* PL low with both enables pulsing (18 to 22 ns), PH low with both enables pulsing (27 to 31 ns)
Vpl pl_src 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 25n 0 25.1n {vdd})
Vph ph_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
Vwwlen wwlen_src 0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 18n 0 18.1n {vdd} 22n {vdd} 22.1n 0 27n 0 27.1n {vdd} 31n {vdd} 31.1n 0)
Vrwlen rwlen_src 0 pwl(0 0 9n 0 9.1n {vdd} 13n {vdd} 13.1n 0 18n 0 18.1n {vdd} 22n {vdd} 22.1n 0 27n 0 27.1n {vdd} 31n {vdd} 31.1n 0)
Rpl pl_src PL 1k
Rph ph_src PH 1k
Rwwlen wwlen_src WWLEN 1k
Rrwlen rwlen_src RWLEN 1k

* the tile
Xtile PL PH WWLEN RWLEN WWL0 RWL0 VDD 0 jervale_rowtile

* The row's wordlines are the cells' own met1, 17 columns of 3.6 um (61 um). Estimate: 0.23 um wide
* at 0.125 Ohm/sq and 0.2 fF/um, so 1.96 Ohm and 0.72 fF a column.
Rw1 WWL0 WWL1 1.96
Cw1 WWL1 0 0.72f
Rr1 RWL0 RWL1 1.96
Cr1 RWL1 0 0.72f
Rw2 WWL1 WWL2 1.96
Cw2 WWL2 0 0.72f
Rr2 RWL1 RWL2 1.96
Cr2 RWL2 0 0.72f
Rw3 WWL2 WWL3 1.96
Cw3 WWL3 0 0.72f
Rr3 RWL2 RWL3 1.96
Cr3 RWL3 0 0.72f
Rw4 WWL3 WWL4 1.96
Cw4 WWL4 0 0.72f
Rr4 RWL3 RWL4 1.96
Cr4 RWL4 0 0.72f
Rw5 WWL4 WWL5 1.96
Cw5 WWL5 0 0.72f
Rr5 RWL4 RWL5 1.96
Cr5 RWL5 0 0.72f
Rw6 WWL5 WWL6 1.96
Cw6 WWL6 0 0.72f
Rr6 RWL5 RWL6 1.96
Cr6 RWL6 0 0.72f
Rw7 WWL6 WWL7 1.96
Cw7 WWL7 0 0.72f
Rr7 RWL6 RWL7 1.96
Cr7 RWL7 0 0.72f
Rw8 WWL7 WWL8 1.96
Cw8 WWL8 0 0.72f
Rr8 RWL7 RWL8 1.96
Cr8 RWL8 0 0.72f
Rw9 WWL8 WWL9 1.96
Cw9 WWL9 0 0.72f
Rr9 RWL8 RWL9 1.96
Cr9 RWL9 0 0.72f
Rw10 WWL9 WWL10 1.96
Cw10 WWL10 0 0.72f
Rr10 RWL9 RWL10 1.96
Cr10 RWL10 0 0.72f
Rw11 WWL10 WWL11 1.96
Cw11 WWL11 0 0.72f
Rr11 RWL10 RWL11 1.96
Cr11 RWL11 0 0.72f
Rw12 WWL11 WWL12 1.96
Cw12 WWL12 0 0.72f
Rr12 RWL11 RWL12 1.96
Cr12 RWL12 0 0.72f
Rw13 WWL12 WWL13 1.96
Cw13 WWL13 0 0.72f
Rr13 RWL12 RWL13 1.96
Cr13 RWL13 0 0.72f
Rw14 WWL13 WWL14 1.96
Cw14 WWL14 0 0.72f
Rr14 RWL13 RWL14 1.96
Cr14 RWL14 0 0.72f
Rw15 WWL14 WWL15 1.96
Cw15 WWL15 0 0.72f
Rr15 RWL14 RWL15 1.96
Cr15 RWL15 0 0.72f
Rw16 WWL15 WWL16 1.96
Cw16 WWL16 0 0.72f
Rr16 RWL15 RWL16 1.96
Cr16 RWL16 0 0.72f
Rw17 WWL16 WWL17 1.96
Cw17 WWL17 0 0.72f
Rr17 RWL16 RWL17 1.96
Cr17 RWL17 0 0.72f

* 16 cells on both wordlines, and the replica column's cell on RWL alone; bitlines precharged
Xcell1 WWL1 RWL1 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell2 WWL2 RWL2 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell3 WWL3 RWL3 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell4 WWL4 RWL4 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell5 WWL5 RWL5 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell6 WWL6 RWL6 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell7 WWL7 RWL7 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell8 WWL8 RWL8 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell9 WWL9 RWL9 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell10 WWL10 RWL10 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell11 WWL11 RWL11 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell12 WWL12 RWL12 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell13 WWL13 RWL13 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell14 WWL14 RWL14 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell15 WWL15 RWL15 WBL WBLB RBL VDD 0 jervale_bitcell
Xcell16 WWL16 RWL16 WBL WBLB RBL VDD 0 jervale_bitcell
Xreplica 0 RWL17 WBL WBLB RBL VDD 0 jervale_bitcell
Rwbl WBL VDD 1k
Rwblb WBLB VDD 1k
Rrbl RBL VDD 1k

.control
save v(VDD) v(RWLEN) v(WWL16) v(RWL17)
tran 10p 34n
let vdd_level = v(VDD)[0]
let half = 0.5*vdd_level

* The far ends of the row are judged: the selected line's level just before its enable falls,
* and the highest the other lines reach. A failed measure keeps the value it had, so each
* starts from a mark that no run can give, and the figures are printed only if none is left.
let mark = 1e30
let wwl_write = mark
let rwl_write = mark
let wwl_read = mark
let rwl_read = mark
let wwl_pl_low = mark
let rwl_pl_low = mark
let wwl_ph_low = mark
let rwl_ph_low = mark
let t_rwl = mark
meas tran wwl_write find v(WWL16) at=5.9n
meas tran rwl_write max v(RWL17) from=1.5n to=7.5n
meas tran rwl_read find v(RWL17) at=12.9n
meas tran wwl_read max v(WWL16) from=8.5n to=14.5n
meas tran wwl_pl_low max v(WWL16) from=17.5n to=23.5n
meas tran rwl_pl_low max v(RWL17) from=17.5n to=23.5n
meas tran wwl_ph_low max v(WWL16) from=26.5n to=32.5n
meas tran rwl_ph_low max v(RWL17) from=26.5n to=32.5n
meas tran t_rwl trig v(RWLEN) val=$&half rise=1 targ v(RWL17) val=$&half rise=1

let failed_write = (wwl_write eq mark) + (rwl_write eq mark)
let failed_read = (rwl_read eq mark) + (wwl_read eq mark) + (t_rwl eq mark)
let failed_idle = (wwl_pl_low eq mark) + (rwl_pl_low eq mark) + (wwl_ph_low eq mark) + (rwl_ph_low eq mark)
let failed = failed_write + failed_read + failed_idle

* cases
let high = 0.9*vdd_level
let low = 0.1*vdd_level
let write_ok = (wwl_write gt high)*(rwl_write lt low)
let read_ok = (rwl_read gt high)*(wwl_read lt low)
let pl_low_ok = (wwl_pl_low lt low)*(rwl_pl_low lt low)
let ph_low_ok = (wwl_ph_low lt low)*(rwl_ph_low lt low)
let rows_ok = write_ok + read_ok + pl_low_ok + ph_low_ok
let t_rwlen_rwl_ps = 1e12*t_rwl
if failed eq 0
  echo "rows_ok = $&rows_ok"
  echo "t_rwlen_rwl_ps = $&t_rwlen_rwl_ps"
else
  echo "no figures: $&failed measures failed"
end
.endc
.end
