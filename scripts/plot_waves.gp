# Side 1 over two periods at tt, from benches/review/waves.sp
# Call with: gnuplot -e "data='...'; t0=...; t1=...; out='...'" scripts/plot_waves.gp
set terminal pngcairo size 900,520 font "sans,10" noenhanced
set output out
set xlabel "time (us)"
set ylabel "voltage (V)"
set key top left
set grid
set xrange [t0 * 1e6:t1 * 1e6]
set yrange [-0.05:2.0]
plot data using ($1 * 1e6):2 with lines lw 2 title "ramp1", \
     data using ($1 * 1e6):3 with lines lw 2 title "hold node cn1 (V_comp)", \
     data using ($1 * 1e6):5 with lines lw 1 dt 2 title "V_thr", \
     data using ($1 * 1e6):4 with lines lw 1 title "comparator 1 output"
