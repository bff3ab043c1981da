set cell $env(CELL)
gds read $env(GDS)
load $cell
lef write $cell.lef -hide
quit -noprompt
