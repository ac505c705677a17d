* bitchirp top level

* Analog macro without the sequencer: band search and block benches use it.
.subckt bitchirp_analog VDD VSS IREF VTUNE B0 B1 B2 EN_A EN_B EN_RF VTH STROBE COMP RFOUT

* cores on the shared transformer, their tail gates on one filtered line
XCA TPA TNA VTUNE VB_VAR B0 B1 B2 TAILG EN_A VDD VSS vco_core
XCB TPB TNB VTUNE VB_VAR B0 B1 B2 TAILG EN_B VDD VSS vco_core
XX TPA TNA CTA TPB TNB CTB xfmr
XTA CTA VDD trap
XTB CTB VDD trap

* output
XBUF CTA CTB RFOUT VB_BUF EN_RF VDD VSS buffer

* bias
XBIAS IREF EN_RF TAILG VB_VAR VB_BUF VB_DET VDD VSS bias

* detector on TPA. The three other tank nodes carry dummy detectors,
* so the four nodes stay loaded alike.
XDET TPA DOUT DREF VB_DET VDD VSS peakdet
XDUM1 TNA DUM1_OUT DUM1_REF VB_DET VDD VSS peakdet
XDUM2 TPB DUM2_OUT DUM2_REF VB_DET VDD VSS peakdet
XDUM3 TNB DUM3_OUT DUM3_REF VB_DET VDD VSS peakdet
XCMP DOUT DREF VTH STROBE COMP VDD VSS comparator

* Tank wires between the drawn cores and the transformer. The cores' own
* wiring comes with their extraction.
CW1 TPA VSS 5f
CW2 TNA VSS 5f
CW3 TPB VSS 5f
CW4 TNB VSS 5f

* wire loads of the blocks not yet drawn
CW5 CTA VSS 20f
CW6 CTB VSS 20f
CW7 RFOUT VSS 10f
CW8 DOUT VSS 2f
CW9 DREF VSS 2f
CW10 TAILG VSS 2f
CW11 VB_VAR VSS 2f
CW12 VB_BUF VSS 2f
CW13 VB_DET VSS 2f
CW14 COMP VSS 2f
.ends bitchirp_analog

* Whole macro: the analog part, the sequencer and the band pin buffers.
.subckt bitchirp VDD VSS IREF VTUNE BAND0 BAND1 BAND2 EN CLK RST_N TEST VTH RFOUT SO SO_VALID DONE
XANA VDD VSS IREF VTUNE B0 B1 B2 EN_A EN_B EN_RF VTH STROBE COMP RFOUT bitchirp_analog
XSEQ CLK RST_N TEST EN COMP EN_A EN_B EN_RF STROBE SO SO_VALID DONE VDD VSS seq_if

* band pins
XBB0 B0 BAND0 VDD VSS sg13g2_buf_1
XBB1 B1 BAND1 VDD VSS sg13g2_buf_1
XBB2 B2 BAND2 VDD VSS sg13g2_buf_1

CW1 EN_A VSS 2f
CW2 EN_B VSS 2f
CW3 EN_RF VSS 2f
CW4 STROBE VSS 2f
.ends bitchirp
