* read wordline level (V) and width at ff, set without mismatch for about 50 mV at sense enable
.subckt column_small_wordline req0 req1 vwl vss
xdrive req0 req1 vwl vss column_small_drive level=1.3 width=0.12n
.ends column_small_wordline
