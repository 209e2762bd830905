Inputs of tests/test_flow_report.py (the flow bench's report reader, flow/flow_report.py),
written for the tests in the formats of a flow/run.sh run (the stock flow's route log, DRC
report and final report; flow/sta.tcl's per-corner reports); the figures are chosen for the tests.
