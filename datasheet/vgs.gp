# vgs.gp: the switch's gate-source voltage over the settled part of each track phase while VIN ramps across
# the input range, one trace a corner, each less its own lowest value, against the row's limit on its
# peak-to-peak. kit/datasheet.tcl writes the data and calls:
# gnuplot -e "data='..'; out='..'; ttl='..'; n=3; limit=50" vgs.gp
# data: one block a corner (its first line the trace's title, in quotes), then  vin_v  dvgs_mv  vgs_v
set terminal pngcairo size 680,380 font ",8" noenhanced
set output out
set title ttl noenhanced
set xlabel "VIN (V)"
set ylabel "Vgs - its lowest value over the ramp (mV)"
set grid
set key top left opaque box
set yrange [-5:limit * 1.3]
set arrow from graph 0, first limit to graph 1, first limit nohead dt 2 lw 1.5 lc rgb "black"
set label sprintf("limit: %g mV peak-to-peak", limit) at graph 0.98, first limit * 1.04 right
colors = "#1f5fa8 #b03020 #2a8a3a #8a5a00 #7a3fa0 #0f8f8f #c06a00 #606060"
plot for [i=0:n-1] data index i u 1:2 w p pt 7 ps 0.35 lc rgb word(colors, i + 1) t columnheader(1)
