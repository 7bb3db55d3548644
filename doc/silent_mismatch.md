# Silent reads under mismatch

A silent read returns the wrong value with ERR low. The specification's silent-read row reads cells up to about 2.7 times the healthy fall, the slowest cell that the trip-ratio window lets go unflagged. Under mismatch the slowest unflagged cell is slower: the 30-sample block trip search put the highest ratio at 2.92 at ss_cold (note Trip ratio under mismatch). This run reads cells up to that ratio and beyond it under the same kind of mismatch.

## Run

    make silent-mismatch JOBS=3

which is

    signoff sim benches/blocks/blocks.toml silent_worst --corner ss_cold,sf_hot --samples 30 -j 3 --out build/signoff/silent_mismatch

on commit 0b092fa (the cells of commit cf9b8f1), schematic, with 30 fixed-seed mismatch samples a corner and at most three ngspice runs at a time; it took about 6 minutes of wall time. `benches/silent.tcl worst` is the slice's silent-read bench with three fixed scales a corner in place of the nominal ones. Each sample writes and reads one value at one scale, both chosen by its seed (the value is the seed mod 2 and the scale the seed's half mod 3), which here gave each scale ten reads a corner with both values. The degraded cell sits on the slice's far end as in every slice bench. A read is silent when Q is wrong and ERR is 0, and wrong when Q is wrong at all.

| Corner | Scale | Reads | Fall, ns | Fall over the healthy fall | Flagged | Wrong | Silent | Smallest differential at SAE, mV |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 2.50 | 10 | 0.934 to 1.014 | 2.55 to 2.77 | 9 | 0 | 0 | 186.2 |
| ss_cold | 2.86 | 10 | 1.059 to 1.136 | 2.90 to 3.11 | 9 | 0 | 0 | 163.7 |
| ss_cold | 3.15 | 10 | 1.166 to 1.256 | 3.19 to 3.44 | 10 | 0 | 0 | 140.9 |
| sf_hot | 2.95 | 10 | 1.578 to 1.711 | 2.62 to 2.84 | 10 | 0 | 0 | 120.9 |
| sf_hot | 3.37 | 10 | 1.768 to 1.893 | 2.94 to 3.14 | 10 | 0 | 0 | 109.1 |
| sf_hot | 3.75 | 10 | 1.987 to 2.147 | 3.30 to 3.57 | 10 | 0 | 0 | 93.9 |

The fall ratios take the nominal slice's healthy fall at each corner, 0.366 ns at ss_cold and 0.602 ns at sf_hot (`th_ns` of `detect` in the whole `.ci/run` on commit de0de63, schematic); a sample's own healthy fall differs from it by its mismatch, which this bench does not read.

## Findings

- No read of the 60 is wrong, so none is silent, at either corner.
- Two reads at ss_cold are not flagged: the run folder's sample 24 (value 0, fall 0.934 ns, 2.55 times the healthy fall, the fastest of its scale) and sample 3 (value 1, fall 1.059 ns, the fastest of the middle scale, 2.90 times the healthy fall). Both read right with 209 and 182 mV at SAE. The second is a cell near 3x left unflagged, as the trip search's samples above 2.7 predict; it stands under `trip_mismatch` in `signoff/pending`.
- At sf_hot every read is flagged, down to the fastest cell at 2.95.
- The smallest differential at SAE is 93.9 mV (sf_hot, scale 3.75, value 0), and the read is right.

## Not run

The run covers ss_cold and sf_hot only, 30 samples a corner, one read a sample, on the schematic; the extraction and the other corners were not run. A sample's trip ratio was not searched in the same run, so a read's flag cannot be set against its own sample's trip point.
