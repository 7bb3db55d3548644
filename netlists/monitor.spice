* GOURD bitline monitor: one transition detector and its pulse detector
* The drawn monitor's schematic (layout/hand_monitor.py), as on MBL in the
* column.
.subckt monitor MBL ARM CLR FLAG DONE VDDM VSS
xdetect MBL pulse low VDDM VSS transition_detector
xpulse pulse low ARM CLR FLAG DONE VDDM VSS pulse_detector
.ends monitor
