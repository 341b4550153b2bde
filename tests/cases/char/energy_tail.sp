energy of a supply current with a 2 ns tail, by the old term and in full
* 10 fF charged from 1.8 V through 200 kohm draws C V^2 = 32.4 fJ in all. The
* old term subtracts vdd times the current at the window's end times the
* window, as if that current were leakage.
V1 vpwr 0 1.8
Va a 0 pwl(0 0 3n 0 3.0167n 1.8)
S1 vpwr tail a 0 tail_switch
Ctail tail 0 10f
Rbleed tail 0 1e12
.model tail_switch sw vt=0.9 vh=0.01 ron=200k roff=1e15
.control
set num_threads=1
tran 1p 60n 0 5p
foreach end 10n 60n
  meas tran q integ i(v1) from=3n to=$end
  meas tran i_end find i(v1) at=$end
  let window = $end - 3e-9
  let old_term = -1.8 * q + 1.8 * i_end * window
  let full = -1.8 * q
  echo energy $end $&old_term $&full
end
.endc
.end
