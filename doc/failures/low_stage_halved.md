# Halved LOW stage moved its charge into PULSE

The error register no longer takes LOW, so the detector's last low-point stage and its copy in the pulse detector were halved to 0.3/0.15 um. The metered copy of the monpower deck (schematic, tt) gave 193.2 fJ a column read against 194.1 fJ before. The low-point path and its copy drew 3.7 fJ less, but the transition detector's output stage and the pulse detector's falling-edge start drew 2.5 fJ more, because the slower LOW edge slows the XNOR's output and both inverters on PULSE conduct for longer. The gain was under one percent, so both stages stay at 0.6/0.3 um.
