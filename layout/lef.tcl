# LEF abstract of a drawn cell: its port labels as pins, every other shape as obstruction.
# Run from build/layout with CELL set.
gds readonly true
gds read $env(CELL).gds
load $env(CELL)
select top cell
port makeall
lef write $env(CELL).lef -hide
quit -noprompt
