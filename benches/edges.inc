* Edge order at the switches, each on while its resistance is under
* 20 kohm. Reads the vectors g_NAME (S) and gate_NAME (V) and the lists
* phase1_bottom, phase1_top, phase2_bottom, phase2_top, selp_top and
* seln_top of int_monitors.inc. The vector start lies a few ns ahead of
* a phase 1 whose phase 2 raises selp, the next phase 2 raises seln, and
* the run goes on into the phase 1 after that.
.control
let period = 1 / 12.8meg

* Crossings are read on ln g, which is straight in time below threshold
* on a gate ramp, so that 50 ps steps place them within 20 ps. The
* floor keeps ln away from a conductance of exactly zero.
let on_g = ln(1 / 20k)
let failed = 0
let rise_lead = 1
let fall_lead = 1
let gap = 1
let previous_off = -1

* phase 1, phase 2 with selp, phase 1, phase 2 with seln, then the next
* phase 1's turn-on for the last gap
foreach occurrence 1 2 3 4 5
  let from = start + ($occurrence - 1) * period / 2
  let to = from + period / 2
  set bottom = ( $phase1_bottom )
  set top = ( $phase1_top )
  if $occurrence = 2
    set bottom = ( $phase2_bottom )
    set top = ( $phase2_top $selp_top )
  end
  if $occurrence = 4
    set bottom = ( $phase2_bottom )
    set top = ( $phase2_top $seln_top )
  end
  let bottom_on = -1
  let bottom_off = -1
  let top_on = 1
  let top_off = 1
  let first_on = 1
  let last_off = -1

  * bottom plates: the latest turn-on and turn-off count for the leads
  foreach name $bottom
    let ln_{$name} = ln(g_{$name} + 1e-18)
    let on{$occurrence}_{$name} = -1
    meas tran on{$occurrence}_{$name} when ln_{$name}=$&on_g rise=1 from=$&from to=$&to
    let turn_on = on{$occurrence}_{$name}
    if turn_on < 0
      echo "error: $name does not reach 20 kohm between $&from and $&to s"
      let failed = 1
    end
    if $occurrence < 5 & turn_on > 0
      let off{$occurrence}_{$name} = -1
      meas tran off{$occurrence}_{$name} when ln_{$name}=$&on_g fall=1 from=$&turn_on
      let turn_off = off{$occurrence}_{$name}
      if turn_off < 0
        echo "error: $name does not turn off after $&turn_on s"
        let failed = 1
      end
      if turn_off > bottom_off
        let bottom_off = turn_off
        set bottom_off_name = $name
      end
      if turn_off > last_off
        let last_off = turn_off
        set last_off_name = $name
      end
    end
    if turn_on > bottom_on
      let bottom_on = turn_on
      set bottom_on_name = $name
    end
    if turn_on < first_on
      let first_on = turn_on
      set first_on_name = $name
    end
  end

  * top plates: the earliest
  foreach name $top
    let ln_{$name} = ln(g_{$name} + 1e-18)
    let on{$occurrence}_{$name} = -1
    meas tran on{$occurrence}_{$name} when ln_{$name}=$&on_g rise=1 from=$&from to=$&to
    let turn_on = on{$occurrence}_{$name}
    if turn_on < 0
      echo "error: $name does not reach 20 kohm between $&from and $&to s"
      let failed = 1
    end
    if $occurrence < 5 & turn_on > 0
      let off{$occurrence}_{$name} = -1
      meas tran off{$occurrence}_{$name} when ln_{$name}=$&on_g fall=1 from=$&turn_on
      let turn_off = off{$occurrence}_{$name}
      if turn_off < 0
        echo "error: $name does not turn off after $&turn_on s"
        let failed = 1
      end
      if turn_off < top_off
        let top_off = turn_off
        set top_off_name = $name
      end
      if turn_off > last_off
        let last_off = turn_off
        set last_off_name = $name
      end
    end
    if turn_on < top_on
      let top_on = turn_on
      set top_on_name = $name
    end
    if turn_on < first_on
      let first_on = turn_on
      set first_on_name = $name
    end
  end

  if bottom_on < 0 | top_on > 0.5
    echo "error: occurrence $occurrence has no bottom-plate or no top-plate switch"
    let failed = 1
  end
  if $occurrence < 5 & failed = 0
    if top_on - bottom_on < rise_lead
      let rise_lead = top_on - bottom_on
      let rise_bottom_time = bottom_on
      let rise_top_time = top_on
      set rise_bottom = $bottom_on_name
      set rise_top = $top_on_name
    end
    if top_off - bottom_off < fall_lead
      let fall_lead = top_off - bottom_off
      let fall_bottom_time = bottom_off
      let fall_top_time = top_off
      set fall_bottom = $bottom_off_name
      set fall_top = $top_off_name
    end
  end
  if $occurrence > 1 & first_on - previous_off < gap
    let gap = first_on - previous_off
    set gap_off = $previous_off_name
    set gap_on = $first_on_name
  end
  let previous_off = last_off
  set previous_off_name = $last_off_name
end

* the binding switches' own gate voltages where they cross 20 kohm
if failed = 0
  meas tran rise_bottom_v find gate_{$rise_bottom} at=$&rise_bottom_time
  meas tran rise_top_v find gate_{$rise_top} at=$&rise_top_time
  meas tran fall_bottom_v find gate_{$fall_bottom} at=$&fall_bottom_time
  meas tran fall_top_v find gate_{$fall_top} at=$&fall_top_time
  let rise_lead_ns = rise_lead * 1e9
  let fall_lead_ns = fall_lead * 1e9
  let gap_ns = gap * 1e9
  echo "rise lead from $rise_bottom to $rise_top, fall lead from $fall_bottom to $fall_top, least gap from $gap_off to $gap_on"
  echo "rise_lead_ns = $&rise_lead_ns"
  echo "fall_lead_ns = $&fall_lead_ns"
  echo "gap_ns = $&gap_ns"
else
  echo "error: no edge figures, a switch was not seen to turn on and off"
end
.endc
