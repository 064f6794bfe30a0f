# Datasheet curves of the model at tt, ss_cold and ff_hot
# gnuplot -e "dir='build/model_sweep'; plots='doc/plots'" model/plot_model.gp

set datafile separator ","
set terminal pngcairo size 640,420 font "sans,10" noenhanced
set grid
set key top right
corners = "tt ss_cold ff_hot"
colors = "#1f77b4 #2ca02c #d62728"

set output plots."/model_freq_code.png"
set xlabel "trim code"
set ylabel "frequency (kHz)"
set xrange [0:127]
plot for [i=1:3] dir."/".word(corners,i)."_code.csv" every ::1 using 1:($2/1000) \
       with lines lc rgb word(colors,i) title word(corners,i)." model", \
     for [i=1:3] dir."/".word(corners,i)."_points.csv" every ::1 using 1:($2/1000) \
       with points pt 7 ps 0.8 lc rgb word(colors,i) title word(corners,i)." transistors"

set output plots."/model_freq_temp.png"
set xlabel "temperature (C)"
set ylabel "frequency error from 32.768 kHz (%)"
set xrange [0:70]
set key bottom right
plot for [i=1:3] dir."/".word(corners,i)."_temp.csv" every ::1 using 1:(($2/32768-1)*100) \
       with lines lc rgb word(colors,i) title word(corners,i)

set output plots."/model_freq_supply.png"
set xlabel "supply (V)"
set xrange [1.4:1.95]
plot for [i=1:3] dir."/".word(corners,i)."_supply.csv" every ::1 using 1:(($2/32768-1)*100) \
       with lines lc rgb word(colors,i) title word(corners,i)
