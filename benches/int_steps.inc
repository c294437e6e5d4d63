* Settling of the adding step and of the reversal that follows it, and the
* outputs' least room to the swing the OTA's rows check, over the runs
* listed in $steps_runs, named low and high in that order. Needs the nodes
* outp, outn, vcmo and vdd, and the vectors tres, wadd and wrev (s, starts
* of the two phases 2), wlen (s, a phase 2 to its last sample), wdac (s, a
* phase 2's start to its DAC edge), wone (s, from the reversal's last sample
* to that of the phase 1 after it), wkick (s, how long the bottom plates'
* charge takes to pass at a phase 2's start) and swing (the OTA's checked
* differential swing as a share of VDD).
*
* Both steps settle to 0.1 % of the adding step, the largest the loop takes.
* Charge that lands on the summing nodes passes straight to the outputs
* through Ci before the OTA acts, so the room leaves out the first wkick of
* each phase 2, when the bottom plates join, and the DAC's edge to the last
* sample, which the settling figures judge. room_all keeps them in.
.control
set steps_worst = 0
set steps_room = 1e30
set steps_done = 0
set steps_name = low
foreach run $steps_runs
  setplot $run
  let tadd = wadd + wlen
  let trev = wrev + wlen
  let tend = trev + wone
  let reach = time[length(time) - 1]
  if reach < tend - tres
    echo "Error: run $run ends at $&reach s, short of $&tend s"
  else
    let sd = v(outp) - v(outn)
    meas tran add_from find sd at=$&wadd
    meas tran add_to find sd at=$&tadd
    meas tran rev_to find sd at=$&trev
    let add_step = add_to - add_from
    let supply = v(vdd)[0]
    let band = 1e-3 * abs(add_step)
    let in_add = (time ge wadd) * (time le tadd)
    let in_rev = (time ge wrev) * (time le trev)
    let rev_move = vecmax(abs(sd - rev_to) * in_rev)
    if abs(add_step) < 0.05 * supply
      echo "Error: run $run: the adding step moves $&add_step V, under 5 % of VDD"
    else
      if rev_move <= band
        echo "Error: run $run: the reversal never leaves the band of its last value"
      else
        let last = vecmax((abs(sd - add_to) gt band) * in_add * time)
        let add_ns = (last + tres - wadd) * 1e9
        if last < wadd
          let add_ns = 0
        end
        let last = vecmax((abs(sd - rev_to) gt band) * in_rev * time)
        let rev_ns = (last + tres - wrev) * 1e9
        let up = abs(v(outp) - v(vcmo))
        let down = abs(v(outn) - v(vcmo))
        let side = (up gt down) * up + (up le down) * down
        let kick_add = (time gt wadd + wdac) * (time lt tadd) + (time gt wadd) * (time lt wadd + wkick)
        let kick_rev = (time gt wrev + wdac) * (time lt trev) + (time gt wrev) * (time lt wrev + wkick)
        let span = (time ge wadd) * (time le tend)
        let room = swing * supply / 2 - vecmax(side * span * (1 - kick_add) * (1 - kick_rev))
        let room_all = swing * supply / 2 - vecmax(side * span)
        echo "settle_add_ns_$steps_name = $&add_ns"
        echo "settle_rev_ns_$steps_name = $&rev_ns"
        echo "swing_room_$steps_name = $&room"
        echo "swing_room_all_$steps_name = $&room_all"
        let worst = max($steps_worst, max(add_ns, rev_ns))
        let least = min($steps_room, room)
        let done = $steps_done + 1
        set steps_worst = "$&worst"
        set steps_room = "$&least"
        set steps_done = "$&done"
      end
    end
  end
  set steps_name = high
end

* figures only when every run was measured
if $steps_done > 0 and $steps_done = $#steps_runs
  echo "settle_ns = $steps_worst"
  echo "swing_room = $steps_room"
else
  echo "Error: $steps_done of the runs $steps_runs measured"
end
.endc
