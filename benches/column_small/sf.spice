* read wordline level (V) and width at sf, set without mismatch for about 50 mV at sense enable
.subckt column_small_wordline req0 req1 vwl vss
xdrive req0 req1 vwl vss column_small_drive level=1.62 width=0.125n
.ends column_small_wordline
