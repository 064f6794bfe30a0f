# Bias start-up at three corners, from benches/startup.sp
# Call with: gnuplot -e "tt='...'; ss='...'; ff='...'; out='...'" scripts/plot_startup.gp
set terminal pngcairo size 720,420 font "sans,10" noenhanced
set output out
set xlabel "time from the start of the 10 us supply ramp (us)"
set ylabel "I_ref (nA)"
set key top right
set grid
set xrange [0:120]
plot tt using ($1 * 1e6):($2 * 1e9) with lines lw 2 title "tt, 1.8 V, 27 C", \
     ss using ($1 * 1e6):($2 * 1e9) with lines lw 2 title "ss_cold, 1.4 V, 0 C", \
     ff using ($1 * 1e6):($2 * 1e9) with lines lw 2 title "ff_hot, 1.95 V, 70 C"
