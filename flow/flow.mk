# ---------------------------------------------------------------------------
# Sequencer through the stock ORFS flow: the bench outside signoff, and a
# picture of the routed block for the datasheet. The flow's work stays in
# build/seq_flow, the picture is committed.

SEQ_FLOW_GDS = build/seq_flow/results/ihp-sg13g2/selftest_seq/base/6_final.gds

.PHONY: seq-flow flow-png

seq-flow:
	$(PYTHON) -m benches.seq_flow

$(SEQ_FLOW_GDS): rtl/selftest_seq.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl
	flow/run.sh build/seq_flow

flow-png: $(SEQ_FLOW_GDS)
	GDS=$< PNG=doc/seq_flow_routed.png WIDTH=640 HEIGHT=640 \
	  SOURCE='layout/gds_png.py in KLayout (make flow-png), from the final GDS of flow/run.sh' \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gds_png.py
	@test -s doc/seq_flow_routed.png
