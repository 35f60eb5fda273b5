* JACMOD as delivered: the analog core and the test-mode logic
*
* jacmod_test is the flow's gate netlist on the kit's standard cells, on
* VDDD and VSSD. It drives HOLD and UNIT of the core directly, with no level
* shifter, so VDDD must equal VDDA.

.subckt jacmod VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN VCM IBIAS CLK TEST DOUT SO

xcore VDDA VSSA VINP VINN VREFP VREFN VCM IBIAS CLK HOLD UNIT DOUT jacmod_core

xtest VDDD VSSD CLK DOUT HOLD SO TEST UNIT jacmod_test

* routing from the logic to decision_logic, estimated
cwhold HOLD VSSA 20f
cwunit UNIT VSSA 20f
.ends jacmod
