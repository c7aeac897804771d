* ---------------------------------------------------------------------------
* whole_circuit.spice
* twiller powering up and trimming itself, shared by three benches
* ---------------------------------------------------------------------------

.include whole_circuit_body.spice

ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})
ren en_source en 1k

* en rises at 2 us, so the offset is read 150 us later. The step is capped
* at 10 ns and only measured nodes are saved, which keeps the run short.
.control
set num_threads=1
save v(out) v(ref) v(done) v(vdd) i(vsupply) v(xtwiller.trim6) v(xtwiller.trim5) v(xtwiller.trim4)
+ v(xtwiller.trim3) v(xtwiller.trim2) v(xtwiller.trim1) v(xtwiller.trim0) v(xtwiller.loop_open)
tran 10n 152u 0 10n

* waveform for the datasheet, written before the vector done is defined
set wr_singlescale
set wr_vecnames
wrdata whole_circuit.txt v(out) v(ref) v(done) v(xtwiller.trim6) v(xtwiller.trim5) v(xtwiller.trim4)
+ v(xtwiller.trim3) v(xtwiller.trim2) v(xtwiller.trim1) v(xtwiller.trim0)

meas tran out_final avg v(out) from=151u to=152u
meas tran ref_final avg v(ref) from=151u to=152u
meas tran supply find v(vdd) at=151.5u
meas tran bit6 find v(xtwiller.trim6) at=151.5u
meas tran bit5 find v(xtwiller.trim5) at=151.5u
meas tran bit4 find v(xtwiller.trim4) at=151.5u
meas tran bit3 find v(xtwiller.trim3) at=151.5u
meas tran bit2 find v(xtwiller.trim2) at=151.5u
meas tran bit1 find v(xtwiller.trim1) at=151.5u
meas tran bit0 find v(xtwiller.trim0) at=151.5u
meas tran done_level find v(done) at=151.5u
let half = supply/2
let error_mv = (out_final - ref_final)*1000
let code = 64*(bit6 gt half) + 32*(bit5 gt half) + 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let done = done_level gt half
print error_mv code done

* supply current of the analog blocks while the search runs
meas tran search_supply avg i(vsupply) from=20u to=130u
let idd_search_ua = -search_supply*1e6
print idd_search_ua

* ---- ring before each opening of the loop ---------------------------------
* Each window ends where loop_open starts to rise (10% of the supply), which
* leaves out the charge that the switch throws onto ref as it opens. Each
* measure is preset, because a failed one keeps the value of the last
* opening. The figure is printed only if all seven openings were measured.
let recovery = v(out) - v(ref)
let edge_level = 0.1*supply
let recovery_pp = 0
let measured = 0
let opening = 1
while opening le 7
  let opening_edge = -1
  let opening_pp = -1
  meas tran opening_edge when v(xtwiller.loop_open)=$&edge_level rise=$&opening
  if opening_edge gt 1u
    let window_start = opening_edge - 1u
    meas tran opening_pp pp recovery from=$&window_start to=$&opening_edge
    if opening_pp ge 0
      let measured = measured + 1
      let recovery_pp = max(recovery_pp, opening_pp)
    end
  end
  let opening = opening + 1
end
if measured eq 7
  let recovery_pp_mv = recovery_pp*1000
  print recovery_pp_mv
else
  echo "no recovery figure: fewer than seven openings of the loop were measured"
end

.endc
