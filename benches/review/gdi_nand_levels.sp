kolm GDI AND3 levels, suggested NAND form
* case 3, the review's suggested NAND form (not the plan): P on VPWR, N from inverted B, weak high on g2 restored by a PMOS gated by X
* run: PDK_ROOT=/opt/pdk ngspice -b benches/review/gdi_nand_levels.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

.subckt gdi_cell g p n out vpb vnb
Xp out g p vpb sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn out g n vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt inverter in out vpwr vgnd
Xp out in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xn out in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* g1 = NAND(A, B), g2 = NAND(C, g1 inverted) = NAND3, X = AND3
.subckt gdi_nand3_and a b c x g1 g2 vpwr vgnd
Xb_invert b b_n vpwr vgnd inverter
Xstage1 a vpwr b_n g1 vpwr vgnd gdi_cell
Xstage2 c vpwr g1 g2 vpwr vgnd gdi_cell
Xrestore g2 x vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
Xoutput g2 x vpwr vgnd inverter
.ends

Vpwr vpwr 0 1.8

* static vectors
Va a 0 0
Vb b 0 0
Vc c 0 0
Xstatic a b c x g1 g2 vpwr 0 gdi_nand3_and
Cload x 0 5f

* C falls at 1 ns with A = B = 1
Vc_fall c_fall 0 pwl(0 1.8 1n 1.8 1.05n 0)
Xfall vpwr vpwr c_fall x_fall g1_fall g2_fall vpwr 0 gdi_nand3_and
Cload_fall x_fall 0 5f

* B falls at 1 ns with A = C = 1, so g2 rises through the NMOS only
Vb_fall b_fall 0 pwl(0 1.8 1n 1.8 1.05n 0)
Xweak vpwr b_fall vpwr x_weak g1_weak g2_weak vpwr 0 gdi_nand3_and
Cload_weak x_weak 0 5f

* lone output inverter for its transfer curve
Vsweep sweep_in 0 0
Xtrip sweep_in sweep_out vpwr 0 inverter

.control
set num_threads=1

* static vectors, A is the high bit
set g1_high = 1.8
set g1_low = 0
set g2_high = 1.8
set g2_low = 0
foreach vector 000 001 010 011 100 101 110 111
  let bits = $vector
  let a_bit = floor(bits / 100)
  let b_bit = floor(bits / 10) - 10 * a_bit
  let c_bit = bits - 100 * a_bit - 10 * b_bit
  alter va dc = 1.8 * a_bit
  alter vb dc = 1.8 * b_bit
  alter vc dc = 1.8 * c_bit
  op
  let abc_{$vector}_g1_v = v(g1)
  let abc_{$vector}_g2_v = v(g2)
  let abc_{$vector}_x_v = v(x)
  print abc_{$vector}_g1_v abc_{$vector}_g2_v abc_{$vector}_x_v
  let g1_now = v(g1)
  let g2_now = v(g2)
  if a_bit * b_bit = 1
    if g1_now > $g1_low
      set g1_low = "$&g1_now"
    end
  else
    if g1_now < $g1_high
      set g1_high = "$&g1_now"
    end
  end
  if bits = 111
    if g2_now > $g2_low
      set g2_low = "$&g2_now"
    end
  else
    if g2_now < $g2_high
      set g2_high = "$&g2_now"
    end
  end
end

* g2 is NAND3 here, so its high vectors are the seven where AND3 is 0
let g1_high_v = $g1_high
let g1_low_v = $g1_low
let g2_high_v = $g2_high
let g2_low_v = $g2_low
print g1_high_v g1_low_v g2_high_v g2_low_v

* C falling, then B falling
tran 1p 22n 0 5p
meas tran g2_at_0 find v(g2_fall) at=0.99n
meas tran g2_at_1 find v(g2_fall) at=2n
meas tran g2_at_5 find v(g2_fall) at=6n
meas tran g2_at_20 find v(g2_fall) at=21n
meas tran x_at_0 find v(x_fall) at=0.99n
meas tran x_at_1 find v(x_fall) at=2n
meas tran x_at_5 find v(x_fall) at=6n
meas tran x_at_20 find v(x_fall) at=21n
meas tran c_to_x_fall trig v(c_fall) val=0.9 fall=1 targ v(x_fall) val=0.9 fall=1
let g2_before_c_falls_v = g2_at_0
let g2_1ns_after_c_falls_v = g2_at_1
let g2_5ns_after_c_falls_v = g2_at_5
let g2_20ns_after_c_falls_v = g2_at_20
let x_before_c_falls_v = x_at_0
let x_1ns_after_c_falls_v = x_at_1
let x_5ns_after_c_falls_v = x_at_5
let x_20ns_after_c_falls_v = x_at_20
let c_fall_to_x_fall_ns = c_to_x_fall * 1e9
print g2_before_c_falls_v g2_1ns_after_c_falls_v g2_5ns_after_c_falls_v g2_20ns_after_c_falls_v
print x_before_c_falls_v x_1ns_after_c_falls_v x_5ns_after_c_falls_v x_20ns_after_c_falls_v c_fall_to_x_fall_ns

meas tran g2_weak_at_1 find v(g2_weak) at=2n
meas tran g2_weak_at_5 find v(g2_weak) at=6n
meas tran g2_weak_at_20 find v(g2_weak) at=21n
meas tran x_weak_at_1 find v(x_weak) at=2n
meas tran x_weak_at_5 find v(x_weak) at=6n
meas tran x_weak_at_20 find v(x_weak) at=21n
meas tran g1_weak_at_20 find v(g1_weak) at=21n
meas tran b_to_x_fall trig v(b_fall) val=0.9 fall=1 targ v(x_weak) val=0.9 fall=1
let g2_1ns_after_b_falls_v = g2_weak_at_1
let g2_5ns_after_b_falls_v = g2_weak_at_5
let g2_20ns_after_b_falls_v = g2_weak_at_20
let x_1ns_after_b_falls_v = x_weak_at_1
let x_5ns_after_b_falls_v = x_weak_at_5
let x_20ns_after_b_falls_v = x_weak_at_20
let g1_20ns_after_b_falls_v = g1_weak_at_20
let b_fall_to_x_fall_ns = b_to_x_fall * 1e9
print g2_1ns_after_b_falls_v g2_5ns_after_b_falls_v g2_20ns_after_b_falls_v
print x_1ns_after_b_falls_v x_5ns_after_b_falls_v x_20ns_after_b_falls_v
print g1_20ns_after_b_falls_v b_fall_to_x_fall_ns

* output inverter trip, where its output equals its input
dc vsweep 0 1.8 1m
let transfer_gap = v(sweep_out) - v(sweep_in)
meas dc trip when transfer_gap = 0
let output_trip_v = trip
print output_trip_v
.endc

.end
