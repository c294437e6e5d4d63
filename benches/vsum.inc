* Lowest voltage of the summing nodes and the shared bottom plates, and their
* least room under VDD, over the runs listed in $vsum_runs, each from tfrom
* (s) on. Every run must reach tstop (s). Needs the node vdd.
.control
set vsum_low = 1e30
set vsum_over = -1e30
set vsum_done = 0
foreach run $vsum_runs
  setplot $run

  * An aborted run leaves the window empty, and meas then reads 0 V.
  let reach = time[length(time) - 1]
  if reach < tstop - 1p
    echo "Error: run $run ends at $&reach s, short of $&tstop s"
  else
    meas tran low_sump min v(xdut.sump) from=$&tfrom
    meas tran low_sumn min v(xdut.sumn) from=$&tfrom
    meas tran low_bp min v(xdut.bp) from=$&tfrom
    meas tran low_bn min v(xdut.bn) from=$&tfrom
    meas tran high_sump max v(xdut.sump) from=$&tfrom
    meas tran high_sumn max v(xdut.sumn) from=$&tfrom
    meas tran high_bp max v(xdut.bp) from=$&tfrom
    meas tran high_bn max v(xdut.bn) from=$&tfrom
    meas tran supply min v(vdd) from=$&tfrom
    let low = min($vsum_low, min(min(low_sump, low_sumn), min(low_bp, low_bn)))
    let high = max(max(high_sump, high_sumn), max(high_bp, high_bn))
    let over = max($vsum_over, high - supply)
    let done = $vsum_done + 1 + 0 * low + 0 * over
    set vsum_low = "$&low"
    set vsum_over = "$&over"
    set vsum_done = "$&done"
  end
end

* figures only when every run was measured
if $vsum_done > 0 and $vsum_done = $#vsum_runs
  let vsum_room = -$vsum_over
  echo "vsum_min = $vsum_low"
  echo "vsum_room = $&vsum_room"
else
  echo "Error: $vsum_done of the runs $vsum_runs measured"
end
.endc
