SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/gourd.toml
CORNER ?= tt
JOBS ?= 2
CORNERS := tt ss_cold ff_hot sf_hot fs_cold
SEQUENCES := checkerboard readboth monpower slowclock
SLICES := xs xwith xwithout

.PHONY: all test checkerboard stimulus stimulus-check signoff blocks bench clean setup-hold trip-mismatch plain-buffer gds silent-mismatch
.PHONY: extracted-reads extracted-monpower wire-scale wire-report

all: stimulus-check test

# MAIN JOB
checkerboard:
	$(SIGNOFF) sim $(CONFIG) checkerboard --corner $(CORNER)

# One bench at one corner: make bench BENCH=detect CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/run.tcl

# GENERATED BENCH INCLUDES
stimulus:
	for sequence in $(SEQUENCES); do tclsh tcl/stimulus.tcl pwl $$sequence benches/stimulus/$$sequence.spice || exit 1; done
	for slice in $(SLICES); do tclsh tcl/stimulus.tcl ic $$slice benches/stimulus/contents_$$slice.spice || exit 1; done
	tclsh tcl/stimulus.tcl opposite xs benches/stimulus/opposite_xs.spice

stimulus-check:
	rm -rf build/stimulus && mkdir -p build/stimulus
	for sequence in $(SEQUENCES); do tclsh tcl/stimulus.tcl pwl $$sequence build/stimulus/$$sequence.spice || exit 1; done
	for slice in $(SLICES); do tclsh tcl/stimulus.tcl ic $$slice build/stimulus/contents_$$slice.spice || exit 1; done
	tclsh tcl/stimulus.tcl opposite xs build/stimulus/opposite_xs.spice
	diff -r build/stimulus benches/stimulus

signoff:
	$(SIGNOFF) run $(CONFIG)

# DRAWN COLUMN
gds:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/column.py -rd output=build/gds/column.gds

clean:
	rm -rf build/signoff build/stimulus build/gds

# SLICE ON THE EXTRACTED COLUMN, outside CI
# make wire-scale F=0.5 scales the extracted wire of the monitor's own nets
# by F and reruns the reads and the trip search on that copy.
EXTRACTED := benches/extracted/extracted.toml
EXTRACTED_CORNERS := tt,ss_cold
F ?= 1
BITLINE ?= 1
WIRE_BENCHES ?= wire_reads wire_trip
empty :=
space := $(empty) $(empty)
WIRE_OUT = build/signoff/wire_scale_$(F)_bitline_$(BITLINE)_$(subst $(space),_,$(strip $(WIRE_BENCHES)))

extracted-reads: gds
	$(SIGNOFF) sim $(EXTRACTED) reads --corner $(EXTRACTED_CORNERS) -j $(JOBS) --out build/signoff/extracted_reads

extracted-monpower: gds
	$(SIGNOFF) sim $(EXTRACTED) monpower --corner tt --out build/signoff/extracted_monpower

wire-scale: gds
	$(SIGNOFF) sim $(EXTRACTED) $(WIRE_BENCHES) --corner $(EXTRACTED_CORNERS) --at wire_scale=$(F) --at bitline_scale=$(BITLINE) -j $(JOBS) --out $(WIRE_OUT)

wire-report: gds
	$(SIGNOFF) extract $(EXTRACTED) column
	tclsh tcl/wire_report.tcl build/extracted/column.spice

# BLOCK BENCHES, outside CI
BLOCKS := benches/blocks/blocks.toml
ALL_CORNERS := tt,ss_cold,ff_hot,sf_hot,fs_cold

blocks:
	$(SIGNOFF) sim $(BLOCKS) column sa150 weak --corner $(ALL_CORNERS) -j 2
	$(SIGNOFF) sim $(BLOCKS) control_decoder --corner $(ALL_CORNERS) -j 2
	$(SIGNOFF) sim $(BLOCKS) detector delay --corner $(ALL_CORNERS) -j 2
	$(SIGNOFF) sim $(BLOCKS) trip_blocks --corner $(ALL_CORNERS) -j 2
	$(SIGNOFF) sim $(BLOCKS) monitor --corner $(ALL_CORNERS) -j 2
	$(SIGNOFF) sim $(BLOCKS) offset --corner tt -j 2

# INPUT SETUP AND HOLD, outside CI
setup-hold:
	$(SIGNOFF) sim $(BLOCKS) setup_hold --corner $(ALL_CORNERS)

# Plain buffer chain beside the replica delay element
plain-buffer:
	$(SIGNOFF) sim $(BLOCKS) delay plain_buffer --corner $(ALL_CORNERS) -j 2

# Block trip search under 30 fixed-seed mismatch samples, about 70 CPU
# seconds a sample. A row that misses still leaves its figures, so the note
# is written whatever the verdict; the script fails when a figure is missing.
TRIP_MISMATCH_OUT := build/signoff/trip_mismatch
trip-mismatch:
	-$(SIGNOFF) sim benches/blocks/trip_mismatch.toml trip_blocks --corner tt,ss_cold --samples 30 -j $(JOBS) --out $(TRIP_MISMATCH_OUT)
	tclsh tcl/trip_mismatch.tcl $(TRIP_MISMATCH_OUT)/spec doc/trip_mismatch.md "make trip-mismatch"

# Silent reads under 30 fixed-seed mismatch samples at the slow-cold and
# slow-fast hot corners, with cells up to the worst sample's trip ratio.
# No row judges the bench here, so a silent read is printed and listed, and
# only a run that fails stops the target.
SILENT_OUT := build/signoff/silent_mismatch
silent-mismatch:
	$(SIGNOFF) sim $(BLOCKS) silent_worst --corner ss_cold,sf_hot --samples 30 -j $(JOBS) --out $(SILENT_OUT)

# ERROR REGISTER CASES, outside CI (note Error register cases)
# The slice's start-up and detect benches run at the crossings beside them.
.PHONY: err-cases err-capture err-reads err-long-high err-supplies err-crossings err-strobes err-strobes-check
ERR_OUT := build/signoff/err_cases
CROSSINGS := ff_low_hot,ss_cold_bcs,ff_hot_wcs,ss_hot,ff_cold,fs_low,sf_high
CASE_CORNERS := $(ALL_CORNERS),$(CROSSINGS)

err-cases: err-strobes-check err-capture err-reads err-long-high err-supplies err-crossings

err-capture:
	$(SIGNOFF) sim $(BLOCKS) err_capture --corner $(CASE_CORNERS) -j $(JOBS) --out $(ERR_OUT)/capture

err-reads:
	$(SIGNOFF) sim $(BLOCKS) err_cases --corner $(CASE_CORNERS) -j $(JOBS) --out $(ERR_OUT)/reads

err-long-high:
	$(SIGNOFF) sim $(BLOCKS) err_long_high --corner ff_hot,ff_cold -j $(JOBS) --out $(ERR_OUT)/long_high

err-supplies:
	$(SIGNOFF) sim $(BLOCKS) err_supplies --corner ss_hot,ff_hot,ss_cold -j $(JOBS) --out $(ERR_OUT)/supplies

err-crossings:
	$(SIGNOFF) sim $(BLOCKS) startup detect --corner $(CROSSINGS) -j $(JOBS) --out $(ERR_OUT)/crossings

# Strobe sources of the case benches, generated
err-strobes:
	tclsh benches/blocks/err_strobes.tcl benches/blocks/err_strobes.spice

err-strobes-check:
	rm -rf build/err_strobes && mkdir -p build/err_strobes
	tclsh benches/blocks/err_strobes.tcl build/err_strobes/err_strobes.spice
	diff build/err_strobes/err_strobes.spice benches/blocks/err_strobes.spice
