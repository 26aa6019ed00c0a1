Design notes
============

Each entry is a failure met while building satdsm: what failed, its cause and
its fix. Figures name the run that gave them and come from schematic
simulation unless stated.

Sequencer and its testbench
---------------------------

* **Two unknown outputs counted as none.** The testbench added two one-bit
  flags, so two unknown outputs wrapped to 0. Each flag is now an integer.
* **RTL reset missed at time zero.** With PD and BIAS_OK initialised low, the
  RTL registers saw no edge on their asynchronous reset and stayed unknown
  until the first clock edge, while the gate-level netlist was clean. The
  testbench now drives both inputs from X to 0 once every process waits, so
  the reset is an edge in both views.
* **A hold check overwritten.** The check that PD alone holds reset while
  BIAS_OK stays high was overwritten by the next check. It is now a check of
  its own.
* **OpenSTA call removed.** ``sta::find_corner`` does not exist in the
  installed OpenROAD, so the slack report failed. The flow script now calls
  ``sta::worst_slack`` with ``-corner``.
