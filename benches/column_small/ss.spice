* read wordline level (V) and width at ss, set without mismatch for about 50 mV at sense enable
.subckt column_small_wordline req0 req1 vwl vss
xdrive req0 req1 vwl vss column_small_drive level=1.62 width=0.19n
.ends column_small_wordline
