# amp_offset.gp: the signed offset OUT - INP of an amplifier over its Monte Carlo draws, one histogram a view and
# corner; the limit at -+ its value, the row's figure over mismatch (|mean| + 3 sigma) at -+ its value.
# gnuplot -e "data='..'; out='..'; ttl='..'; n=1; width=0.2; limit=5; spread=3; xmax=6" amp_offset.gp
# data: one block a view and corner (first line its title, in quotes), then  centre_mv  count
set terminal pngcairo size 600,360 font ",9" noenhanced
set output out
set title ttl noenhanced
set xlabel "signed offset OUT - INP (mV)"
set ylabel "draws"
set grid ytics
set key below
set style fill transparent solid 0.45 border
set boxwidth width absolute
set xrange [-xmax:xmax]
set yrange [0:*]
set arrow 1 from first -limit, graph 0 to first -limit, graph 1 nohead dt 2 lw 1.5 lc rgb "black"
set arrow 2 from first limit, graph 0 to first limit, graph 1 nohead dt 2 lw 1.5 lc rgb "black"
set label 1 sprintf("limit -+%g mV", limit) at first limit, graph 1.03 center
set arrow 3 from first -spread, graph 0 to first -spread, graph 1 nohead dt 3 lw 1.5 lc rgb "#b03020"
set arrow 4 from first spread, graph 0 to first spread, graph 1 nohead dt 3 lw 1.5 lc rgb "#b03020"
set label 2 sprintf("|mean| + 3 sigma %.3g mV", spread) at first spread, graph 0.9 offset -0.5, 0 right tc rgb "#b03020"
colors = "#1f5fa8 #b03020 #2a8a3a #8a5a00 #7a3fa0 #0f8f8f #c06a00 #606060"
plot for [i=0:n-1] data index i u 1:2 w boxes lc rgb word(colors, i + 1) t columnheader(1)
