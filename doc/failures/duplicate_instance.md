# Duplicate device name in control

The replica wordline driver and the RD driver were both named xrdp, and ngspice stopped with "device already exists" before the first timestep. Fix: the replica driver devices are xrwlp and xrwln.
