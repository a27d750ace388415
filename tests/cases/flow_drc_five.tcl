# writes flow_drc_five.rpt: the router stopped after its first pass on the sequencer's global route
# run from build/flow/results/ihp-sg13g2/selftest_seq/base with: openroad -threads 2 -exit THIS_FILE
read_db 5_1_grt.odb
read_guides route.guide
set_routing_layers -signal Metal2-Metal5
detailed_route -output_drc flow_drc_five.rpt -droute_end_iter 1
