detff_c_x1 beside sg13g2_dfrbp_1: clock to Q, least D to Q, energy per bit and pattern errors

* cells and their own sources
Xdut CLK D Q VDD VSS detff_c_x1
Xkit QK QNK CLKK DK VDDK VDDK VSS sg13g2_dfrbp_1
Vdd VDD 0 {vdd}
Vddk VDDK 0 {vdd}
Vss VSS 0 0
Cq Q 0 23.4f
Cqk QK 0 23.4f

* The control section sets every waveform. Each edge is a ramp of 0.161 ns from rail to rail, 0.0966 ns
* from 20% to 80%, as in detff_edges.
Vclk CLK 0 pulse(0 {vdd} 2n 0.161n 0.161n 3.839n 8n)
Vclkk CLKK 0 pulse(0 {vdd} 2n 0.161n 0.161n 1.839n 4n)
Vd D 0 pwl(0 0 1n 0) r=0 td=0
Vdk DK 0 pwl(0 0 1n 0) r=0 td=0

* The default tolerances moved clock to Q by up to 22 ps, D to Q by up to 38 ps and energy by up to 9%
* here. With these, a run at reltol=1e-5 moved no figure at tt by more than 1.5 ps or 1.7%.
.option reltol=3e-4 trtol=1

.control
let supply = @vdd[dc]
let half = 0.5 * supply
let ramp = 0.161n
let half_ramp = 0.0805n

* pattern 0x141EDAB0, first bit first
compose bits values 0 0 0 1 0 1 0 0 0 0 0 1 1 1 1 0 1 1 0 1 1 0 1 0 1 0 1 1 0 0 0 0

* A bit takes 4 ns, one kit clock period and half a DETFF clock period. At ss the DETFF's clock to Q is
* under 1 ns and its setup in the Liberty at most 1.3 ns, so the slot holds both with 1.7 ns to spare.
let slot = 4n

* Edge k starts at 10 ns + k slots, after two edges at 2 ns and 6 ns that set the state. The stream
* starts 4 bits before the end of the pattern, and the energy is taken over the 32 bits after them,
* between two points 0.5 ns before an edge, where nothing moves. The pattern changes at 16 of its 32
* bits, 4 times in each DETFF edge case, and a clock to Q is the mean over those edges.
* D changes 2 ns before each edge. The pulses start 1.2 ns and 2.5 ns after the edge before and are
* 0.5 ns wide at half the supply, so they begin 1.2 ns after one edge and end 1 ns before the next,
* beyond the greatest Liberty hold (0.54 ns) and setup (0.21 ns) of either cell at ss at these ramps.
let first_edge = 10n
let settle = 4
let edges = settle + 32
let first_bit = 32 - settle
let stop = first_edge + slot * edges
let window_start = first_edge + slot * settle - 0.5n
let window_stop = window_start + slot * 32

* results
let dut_tcq = 0 * vector(4)
let dut_tcq_count = 0 * vector(4)
let kit_tcq = 0 * vector(2)
let kit_tcq_count = 0 * vector(2)
let dut_energy = 0 * vector(3)
let kit_energy = 0 * vector(3)
let mismatches = 0
let wave = 0 * vector(700)

* clean, pulsed and steady runs
let run = 0
while run lt 3
  * one repeat of D
  let pulsed = run eq 1
  let index = first_bit - 1
  let wave[0] = 0
  let wave[1] = bits[index] * supply * (run lt 2)
  let count = 2
  let position = 0
  while position lt 32 * (run lt 2)
    let base = slot * position
    let index = position + first_bit - 1
    let before = bits[index - 32 * floor(index / 32)] * supply
    let index = index + 1
    let after = bits[index - 32 * floor(index / 32)] * supply
    if pulsed
      let wave[count] = base + 1.2n
      let wave[count + 1] = before
      let wave[count + 2] = base + 1.2n + ramp
      let wave[count + 3] = supply - before
      let wave[count + 4] = base + 1.7n
      let wave[count + 5] = supply - before
      let wave[count + 6] = base + 1.7n + ramp
      let wave[count + 7] = before
      let count = count + 8
    end
    if after ne before
      let wave[count] = base + 2n
      let wave[count + 1] = before
      let wave[count + 2] = base + 2n + ramp
      let wave[count + 3] = after
      let count = count + 4
    end
    if pulsed
      let wave[count] = base + 2.5n
      let wave[count + 1] = after
      let wave[count + 2] = base + 2.5n + ramp
      let wave[count + 3] = supply - after
      let wave[count + 4] = base + 3n
      let wave[count + 5] = supply - after
      let wave[count + 6] = base + 3n + ramp
      let wave[count + 7] = after
      let count = count + 8
    end
    let position = position + 1
  end
  let wave[count] = slot * 32
  let wave[count + 1] = wave[1]
  let points = wave[0, count + 1]

  alter @vclk[pulse] = [ 0 $&supply 2n $&ramp $&ramp 3.839n 8n ]
  alter @vclkk[pulse] = [ 0 $&supply 2n $&ramp $&ramp 1.839n 4n ]
  alter @vd[pwl] = [ $&points ]
  alter @vdk[pwl] = [ $&points ]
  alter @vd[td] = 6n
  alter @vdk[td] = 6n
  tran 10p $&stop 0 100p

  let samples = length(time)
  let steps = samples - 1
  let step_start = time[0,samples-2]
  let step_end = time[1,samples-1]
  let step_length = step_end - step_start
  let inside = (step_start ge window_start) * (step_end le window_stop)

  * energy of supply and sources
  let power = -(v(vdd) * i(vdd) + v(clk) * i(vclk) + v(d) * i(vd))
  let dut_energy[run] = mean((power[0,samples-2] + power[1,samples-1]) * 0.5 * step_length * inside) * steps / 32
  let power = -(v(vddk) * i(vddk) + v(clkk) * i(vclkk) + v(dk) * i(vdk))
  let kit_energy[run] = mean((power[0,samples-2] + power[1,samples-1]) * 0.5 * step_length * inside) * steps / 32

  if run lt 2
    * half-supply crossings of Q
    let from = v(q)[0,samples-2]
    let to = v(q)[1,samples-1]
    let dut_up = (from lt half) * (to ge half)
    let dut_down = (from ge half) * (to lt half)
    let dut_at = step_start + (half - from) * step_length / (to - from + 1 - dut_up - dut_down)
    let from = v(qk)[0,samples-2]
    let to = v(qk)[1,samples-1]
    let kit_up = (from lt half) * (to ge half)
    let kit_down = (from ge half) * (to lt half)
    let kit_at = step_start + (half - from) * step_length / (to - from + 1 - kit_up - kit_down)

    let edge_index = 0
    while edge_index lt edges
      * Q before the next edge
      let index = edge_index + first_bit
      let expected = bits[index - 32 * floor(index / 32)]
      let index = index + 31
      let previous = bits[index - 32 * floor(index / 32)]
      let edge = first_edge + slot * edge_index
      let sample = edge + slot - 0.1n
      let here = (step_start le sample) * (step_end gt sample)
      let readable = nint(mean(here) * steps) eq 1
      let fraction = (sample - step_start) / step_length
      let dut_sample = mean(here * (v(q)[0,samples-2] + (v(q)[1,samples-1] - v(q)[0,samples-2]) * fraction)) * steps
      let kit_sample = mean(here * (v(qk)[0,samples-2] + (v(qk)[1,samples-1] - v(qk)[0,samples-2]) * fraction)) * steps
      let dut_right = readable * (expected * (dut_sample gt 0.8 * supply) + (1 - expected) * (dut_sample lt 0.2 * supply))
      let kit_right = readable * (expected * (kit_sample gt 0.8 * supply) + (1 - expected) * (kit_sample lt 0.2 * supply))
      let mismatches = mismatches + 1 - dut_right * kit_right

      * clock to Q
      if (run eq 0) * (edge_index ge settle) * (expected ne previous)
        let in_slot = (step_start ge edge) * (step_start lt edge + slot)
        let case = 2 * (edge_index - 2 * floor(edge_index / 2)) + 1 - expected
        let crossing = dut_up * expected + dut_down * (1 - expected)
        if (nint(mean(crossing * in_slot) * steps) eq 1) * (nint(mean((dut_up + dut_down) * in_slot) * steps) eq 1)
          let dut_tcq[case] = dut_tcq[case] + mean(crossing * in_slot * dut_at) * steps - edge - half_ramp
          let dut_tcq_count[case] = dut_tcq_count[case] + 1
        end
        let case = 1 - expected
        let crossing = kit_up * expected + kit_down * (1 - expected)
        if (nint(mean(crossing * in_slot) * steps) eq 1) * (nint(mean((kit_up + kit_down) * in_slot) * steps) eq 1)
          let kit_tcq[case] = kit_tcq[case] + mean(crossing * in_slot * kit_at) * steps - edge - half_ramp
          let kit_tcq_count[case] = kit_tcq_count[case] + 1
        end
      end
      let edge_index = edge_index + 1
    end
  end
  destroy all
  let run = run + 1
end

* least D to Q
* Each trial sets the state with an edge at 0.1 ns and D at its old level, moves D, and captures at the
* edge that starts at 2.1 ns. The DETFF takes its four cases in turn, the kit flip-flop its two beside
* the first two. D starts 0.24 ns (DETFF) or 0.32 ns (kit) ahead of the clock and comes 40 ps nearer each
* trial up to the first wrong capture, then 5 ps nearer from the last right one. D to Q falls as D nears
* the edge and then rises before the failure, so the fine pass stops where it rises or at the next wrong
* capture. The search starts again 0.4 ns earlier unless its first two trials capture right and the
* second has the shorter D to Q.
compose dut_clock_start values 1 1 0 0
compose dut_old values 0 1 0 1
compose kit_old values 0 1
compose start values 0.24n 0.32n
let dut_least = 0 * vector(4)
let kit_least = 0 * vector(2)
let capture = 2.1n + half_ramp
let trials = 0
let search_failed = 0
let coarse_limit = 30
let retreat_limit = 2

let round = 0
while round lt 4
  * phases: 0 coarse, 1 fine, 2 done
  let phase = 0 * vector(2)
  let phase[1] = 2 * (round ge 2)
  let ahead = start
  let last_right = 0 * vector(2)
  let rights = 0 * vector(2)
  let retreats = 0 * vector(2)
  let tries = 0 * vector(2)
  let least = 0 * vector(2) + 1
  let previous = 0 * vector(2) + 1
  let old = 0 * vector(2)
  let old[0] = dut_old[round]
  let old[1] = kit_old[round - 2 * floor(round / 2)]

  let clock_from = dut_clock_start[round] * supply
  let clock_to = supply - clock_from
  alter @vclk[pulse] = [ $&clock_from $&clock_to 0.1n $&ramp $&ramp 1.839n 20n ]
  alter @vd[td] = 0
  alter @vdk[td] = 0
  while (phase[0] lt 2) + (phase[1] lt 2)
    * waveforms of this trial
    let cell = 0
    while cell lt 2
      let old_level = old[cell] * supply
      let new_level = (1 - old[cell]) * supply * (phase[cell] lt 2) + old_level * (phase[cell] eq 2)
      let points = 0 * vector(8)
      let points[1] = old_level
      let points[2] = 2.1n - ahead[cell]
      let points[3] = old_level
      let points[4] = points[2] + ramp
      let points[5] = new_level
      let points[6] = 10n
      let points[7] = new_level
      if cell eq 0
        alter @vd[pwl] = [ $&points ]
      else
        alter @vdk[pwl] = [ $&points ]
      end
      let cell = cell + 1
    end
    let kit_clock_high = supply * (phase[1] lt 2)
    alter @vclkk[pulse] = [ 0 $&kit_clock_high 0.1n $&ramp $&ramp 0.839n 2n ]
    tran 10p 3.6n 0 100p
    let trials = trials + 1

    let samples = length(time)
    let steps = samples - 1
    let step_start = time[0,samples-2]
    let step_end = time[1,samples-1]
    let step_length = step_end - step_start
    let after = step_start ge capture
    let at_capture = (step_start le capture) * (step_end gt capture)
    let cell = 0
    while cell lt 2
      if phase[cell] lt 2
        if cell eq 0
          let q_wave = v(q)
          let d_wave = v(d)
        else
          let q_wave = v(qk)
          let d_wave = v(dk)
        end
        let from = q_wave[0,samples-2]
        let to = q_wave[1,samples-1]
        let q_cross = (from lt half) * (to ge half) + (from ge half) * (to lt half)
        let q_at = step_start + (half - from) * step_length / (to - from + 1 - q_cross)
        let q_before = mean(at_capture * from) * steps
        let q_end = to[samples-2]
        let from = d_wave[0,samples-2]
        let to = d_wave[1,samples-1]
        let d_cross = (from lt half) * (to ge half) + (from ge half) * (to lt half)
        let d_at = step_start + (half - from) * step_length / (to - from + 1 - d_cross)

        * right capture
        let new = 1 - old[cell]
        let held = old[cell] * (q_before gt 0.8 * supply) + new * (q_before lt 0.2 * supply)
        let reached = new * (q_end gt 0.8 * supply) + old[cell] * (q_end lt 0.2 * supply)
        let once = (nint(mean(q_cross * after) * steps) eq 1) * (nint(mean(d_cross) * steps) eq 1)
        let right = held * reached * once
        let d_to_q = mean(q_cross * after * q_at) * steps - mean(d_cross * d_at) * steps
        let ahead_ps = nint(ahead[cell] * 1e12)
        let d_to_q_ps = right * d_to_q * 1e12
        echo trial round $&round cell $&cell D ahead $&ahead_ps ps right $&right D to Q $&d_to_q_ps ps

        * next trial
        let tries[cell] = tries[cell] + 1
        let step = 40p
        let shorter = right * (d_to_q lt previous[cell])
        let early = (phase[cell] eq 0) * ((rights[cell] eq 0) * (1 - right) + (rights[cell] eq 1) * (1 - shorter))
        if early
          let retreats[cell] = retreats[cell] + 1
          let ahead[cell] = start[cell] + 0.4n * retreats[cell] + 40p
          let rights[cell] = 0
          let least[cell] = 1
        else
          if right
            if (phase[cell] eq 1) * (d_to_q gt previous[cell])
              let phase[cell] = 2
            end
            let least[cell] = least[cell] + (d_to_q lt least[cell]) * (d_to_q - least[cell])
            let previous[cell] = d_to_q
            let last_right[cell] = ahead[cell]
            let rights[cell] = rights[cell] + 1
          else
            let phase[cell] = phase[cell] + 1
            let ahead[cell] = last_right[cell]
          end
        end
        if phase[cell] eq 1
          let step = 5p
        end
        let ahead[cell] = ahead[cell] - step
        if retreats[cell] gt retreat_limit
          echo Error: the search for the least D to Q of round $&round cell $&cell found no start
          let phase[cell] = 2
          let search_failed = 1
        end
        if (tries[cell] ge coarse_limit) * (phase[cell] eq 0)
          echo Error: the search for the least D to Q of round $&round cell $&cell met no wrong capture
          let phase[cell] = 2
          let search_failed = 1
        end
      end
      let cell = cell + 1
    end
    destroy all
  end
  let dut_least[round] = least[0]
  if round lt 2
    let kit_least[round] = least[1]
  end
  let round = round + 1
end

* figures
let dut_energy_fj = 1e15 * dut_energy[0]
let kit_energy_fj = 1e15 * kit_energy[0]
let energy_ratio = dut_energy[0] / kit_energy[0]
let dut_clock_fj = 1e15 * dut_energy[2]
let kit_clock_fj = 1e15 * kit_energy[2]
let dut_energy2_fj = 1e15 * dut_energy[1]
let kit_energy2_fj = 1e15 * kit_energy[1]
echo search transients $&trials
print mismatches
print dut_energy_fj kit_energy_fj energy_ratio dut_clock_fj kit_clock_fj dut_energy2_fj kit_energy2_fj
if (vecmin(dut_tcq_count) gt 0) * (vecmin(kit_tcq_count) gt 0)
  let dut_tcq_ps = 1e12 * dut_tcq / dut_tcq_count
  let kit_tcq_ps = 1e12 * kit_tcq / kit_tcq_count
  let dut_tcq_rr_ps = dut_tcq_ps[0]
  let dut_tcq_rf_ps = dut_tcq_ps[1]
  let dut_tcq_fr_ps = dut_tcq_ps[2]
  let dut_tcq_ff_ps = dut_tcq_ps[3]
  let kit_tcq_r_ps = kit_tcq_ps[0]
  let kit_tcq_f_ps = kit_tcq_ps[1]
  let tcq_ratio = vecmax(dut_tcq_ps) / vecmax(kit_tcq_ps)
  print dut_tcq_rr_ps dut_tcq_rf_ps dut_tcq_fr_ps dut_tcq_ff_ps kit_tcq_r_ps kit_tcq_f_ps tcq_ratio
else
  echo Error: a clock to Q case of the clean pattern had no single right crossing of Q
end
if search_failed eq 0
  let dut_dq_rr_ps = 1e12 * dut_least[0]
  let dut_dq_rf_ps = 1e12 * dut_least[1]
  let dut_dq_fr_ps = 1e12 * dut_least[2]
  let dut_dq_ff_ps = 1e12 * dut_least[3]
  let kit_dq_r_ps = 1e12 * kit_least[0]
  let kit_dq_f_ps = 1e12 * kit_least[1]
  let dq_ratio = vecmax(dut_least) / vecmax(kit_least)
  print dut_dq_rr_ps dut_dq_rf_ps dut_dq_fr_ps dut_dq_ff_ps kit_dq_r_ps kit_dq_f_ps dq_ratio
end
.endc

.end
