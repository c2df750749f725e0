* read wordline level (V) and width at fs, set without mismatch for about 50 mV at sense enable
.subckt column_small_wordline req0 req1 vwl vss
xdrive req0 req1 vwl vss column_small_drive level=1.3 width=0.21n
.ends column_small_wordline
