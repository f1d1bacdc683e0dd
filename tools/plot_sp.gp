# S21, S11 and S22 in dB from 2 to 7 GHz, one colour a corner; drawn by tools/datasheet.tcl.
# Use: gnuplot -c tools/plot_sp.gp OUT.png TITLE SOURCE "FILE1 FILE2 ..." "CORNER1 CORNER2 ..."
# (gnuplot's call takes nine arguments at most, so the files and corners come as two lists). Each FILE has the columns f_GHz s21_db s11_db s22_db. S21 solid, S11 dashed, S22 dotted; SOURCE (the
# view and run that made the figures) is the title's second line.
set terminal pngcairo size 640,420 font "sans,9"
set output ARG1
set title ARG2."\n".ARG3 noenhanced
set xlabel "frequency (GHz)"
set ylabel "dB"
set xrange [2:7]
set grid
set key outside right top noenhanced
set arrow from 4.4, graph 0 to 4.4, graph 1 nohead dt 3 lc rgb "gray40"
n = words(ARG4)
if (words(ARG5) != n) { print "plot_sp.gp: ".n." files and ".words(ARG5)." corners"; exit error "plot_sp.gp: files and corners differ in number" }
colours = "#7b2cbf #1f77b4 #17becf #d62728 #ff7f0e #2ca02c #8c564b #e377c2"
colour(i) = word(colours, (i - 1) % 8 + 1)
file(i) = word(ARG4, i)
name(i) = word(ARG5, i)
plot for [i=1:n] file(i) using 1:2 with lines lw 2 lc rgb colour(i) title name(i), \
     for [i=1:n] file(i) using 1:3 with lines lw 1 dt 2 lc rgb colour(i) notitle, \
     for [i=1:n] file(i) using 1:4 with lines lw 1 dt 3 lc rgb colour(i) notitle, \
     NaN with lines lw 2 lc rgb "black" title "S21", \
     NaN with lines lw 1 dt 2 lc rgb "black" title "S11", \
     NaN with lines lw 1 dt 3 lc rgb "black" title "S22"
