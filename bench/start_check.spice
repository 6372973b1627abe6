* ============================================================================
* start_check.spice   start state of a powered zap
* ============================================================================

* Included inside .control by the powered zap benches after their tran
* line (and, where the pad is held, after pad_idle). The deck sets
* supply_level, idle_held and idle_level with .csparam. A failed operating
* point falls back to a transient one, which can start the rail or the pad
* far from its set level and still give plausible figures, so such a run
* is stopped and signoff voids it.

meas tran rail_idle find v(vdd) at=99n
if abs(rail_idle - supply_level) > 0.1
  echo "start_check: the rail starts at $&rail_idle V, not at $&supply_level V"
  quit 1
end
if idle_held > 0.5
  if abs(pad_idle - idle_level) > 0.2
    echo "start_check: the pad starts at $&pad_idle V, not at $&idle_level V"
    quit 1
  end
end
