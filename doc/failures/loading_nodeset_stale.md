# Loading bench stopped on a stale operating-point guess

After the error register's redesign, `benches/loading.sp` stopped before its first step at every run: ngspice reported a `.nodeset` syntax error after warning of nodes that no longer exist (`xerr.gop` and the rest of the old LOW path). `benches/nodeset_loading.spice` had been generated from the operating point of the old design.

It was regenerated from a run of the same deck without the guess, on the present design at tt (`tclsh benches/nodeset.tcl benches/loading.sp LOG 1.2 benches/nodeset_loading.spice "loading at tt"`). That run gave the same figure as the bench with the new guess (3.59 %). The slice's own guesses (`benches/nodeset_slice.spice`, `benches/nodeset_trial.spice`) still name the old nodes and were not regenerated here.
