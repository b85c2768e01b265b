Package constants read as z in Icarus port connections
======================================================

The reset bench first counted four unknown outputs, all of them ``cal``, from the word after the
clock gate opened until ENTRY. The flop that drives ``cal`` took ``lane_state == LANE_SYNC``,
which read as x while the lane was in REQUEST. Displayed from inside ``ermin_lane_logic``,
``LANE_SYNC`` itself was z.

We first passed the lane state between modules as ``logic [2:0]`` in place of the enum type,
which changed nothing. A small test with the same enum, package import and ports compiled
correctly, so the type was not the cause. The difference was that ``ermin_lane_logic`` first used
``LANE_SYNC`` inside an instance's port expression (``.search((lane_state == LANE_SYNC) && ...)``).
Icarus took that name for an implicit net before it resolved the wildcard import of ``ermin_pkg``,
and every later use in the module read the undriven net. Verilator and Yosys resolved the name
to the package constant.

We now compare with package constants only in continuous assignments and processes, and connect
the result by name (``in_sync`` and ``search``). The reset bench then printed
``unknown_outputs = 0`` (``python3 benches/reset/run_reset.py``). A comment at those assignments
keeps the rule in view.
