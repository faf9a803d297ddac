# ac.gp: VIN to VOUT in track at Vcm (.ac, the gate held at its tracking Vgs), one trace a corner and the
# ideal, each against its own low-frequency gain; the -3 dB point of each marked; the row's limit drawn.
# gnuplot -e "data='..'; marks='..'; out='..'; ttl='..'; n=4; limit=20e6" ac.gp
# data:  one block a trace (first line its title, in quotes), then  freq_hz  gain_db
# marks: name  freq_hz  gain_db                         (each trace's -3 dB point, the figure of results.tsv)
set terminal pngcairo size 680,380 font ",8" noenhanced
set output out
set title ttl noenhanced
set logscale x
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set mxtics 10
set ylabel "|VOUT / VIN| (dB, against its low-frequency value)"
set yrange [-12:2]
set grid
set key bottom left opaque box
set arrow from first limit, graph 0 to first limit, graph 1 nohead dt 2 lw 1.5 lc rgb "black"
set label sprintf("limit: %g MHz", limit / 1e6) at first limit * 1.1, graph 0.93 left
set arrow from graph 0, first -3 to graph 1, first -3 nohead dt 3 lc rgb "#707070"
colors = "#1f5fa8 #b03020 #2a8a3a #8a5a00 #7a3fa0 #0f8f8f #c06a00 #606060"
plot for [i=0:n-1] data index i u 1:2 w l lw 2 lc rgb word(colors, i + 1) t columnheader(1), \
     marks u 2:3 w p pt 7 ps 1.2 lc rgb "black" t "-3 dB points"
