set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
osdi 'build/step_guard.osdi'
