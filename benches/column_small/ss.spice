* read wordline level (V) and width at ss, set without mismatch for about 50 mV at sense enable
.subckt column_small_wordline wl0 wl1 vss
xdrive wl0 wl1 vss column_small_drive level=1.62 width=0.21n
.ends column_small_wordline
