# The detector's output against the tone at rfin (bench pdet_lna); drawn by tools/datasheet.tcl.
# Use: gnuplot -c tools/plot_pdet.gp OUT.png DATA TITLE SOURCE, DATA with the columns tone_dbm vdet_mv no_tone
# (1: the level with no tone, drawn at -50).
set terminal pngcairo size 640,420 font "sans,9"
set output ARG1
set title ARG3."\n".ARG4 noenhanced
set xlabel "tone at rfin (dBm)"
set ylabel "vdet (mV)"
set xrange [-52:-23]
set xtics ("no tone" -50, "-45" -45, "-40" -40, "-35" -35, "-30" -30, "-25" -25)
set grid
set key top left noenhanced
plot ARG2 using 1:($3 == 0 ? $2 : NaN) with linespoints lw 2 pt 7 ps 0.8 lc rgb "#1f77b4" title "tone", \
     ARG2 using 1:($3 == 1 ? $2 : NaN) with points pt 5 ps 1 lc rgb "#d62728" title "no tone", \
     ARG2 using 1:2:(sprintf("%.1f", $2)) with labels offset 0,1 notitle
