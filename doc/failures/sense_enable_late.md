# Sense enable fired after the bitline had discharged

The first sense delay chain had three read-stack stages, each loaded with two access gates. In benches/blocks/control_decoder.sp at tt (schematic) SAE rose 1.83 ns after CLK, when BL was already down to 34 mV, so the differential at SAE was the full 1.2 V and CLK to Q was heading past its 1.6 ns budget. Each stage took about 0.39 ns, far more than the hand estimate, because the long-channel stack carries only the cell current into a node of about 10 fF.

Fix: the chain is one stage with one access-gate load, and the SAE driver and its NAND were widened. SAE now rises 0.88 ns after CLK at tt with about 535 mV at SAE.
