# Supply current over one clock period at tt, from benches/supply.sp
# Call with: gnuplot -e "data='...'; t0=...; t1=...; out='...'" scripts/plot_supply_current.gp
set terminal pngcairo size 900,460 font "sans,10" noenhanced
set output out
set xlabel "time (us)"
set ylabel "supply current (uA)"
set y2label "clk_out (V)"
set logscale y
set yrange [0.3:300]
set y2range [-0.1:3.8]
set y2tics 0, 1.8
set key top left
set grid
set xrange [t0 * 1e6:t1 * 1e6]
plot data using ($1 * 1e6):(-$2 * 1e6) with lines lw 1 title "idd, logic as kit cells on transistors", \
     data using ($1 * 1e6):3 axes x1y2 with lines lw 1 dt 2 title "clk_out"
