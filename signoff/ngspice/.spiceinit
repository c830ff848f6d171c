* ngspice reads this file from the folder of the deck it runs
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
