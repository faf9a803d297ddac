# hist.gp: one row's Monte Carlo draws (BUILD/report/mc.tsv), one histogram a view, with the row's limit.
# gnuplot -e "data='..'; out='..'; ttl='..'; xl='..'; n=2; limit=66; width=0.5" hist.gp
# data: one block a view (first line its title, in quotes), then  bin_centre  count
set terminal pngcairo size 600,360 font ",9" noenhanced
set output out
set title ttl noenhanced
set xlabel xl noenhanced
set ylabel "draws"
set grid ytics
set key below
set style fill transparent solid 0.45 border
set boxwidth width absolute
set yrange [0:*]
set arrow from first limit, graph 0 to first limit, graph 1 nohead dt 2 lw 1.5 lc rgb "black"
set label sprintf("limit %g", limit) at first limit, graph 1.03 center
colors = "#1f5fa8 #b03020 #2a8a3a #8a5a00 #7a3fa0 #0f8f8f #c06a00 #606060"
plot for [i=0:n-1] data index i u 1:2 w boxes lc rgb word(colors, i + 1) t columnheader(1)
