# Routed netlist of the control logic as CDL of kit cells, run by flow/run.sh
read_db $::env(RESULTS)/6_final.odb
write_cdl -masters $::env(MASTERS) $::env(OUTPUT)
