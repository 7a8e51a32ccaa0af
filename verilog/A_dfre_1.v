// Written by iterflop verilog; rebuild with: iterflop verilog A_dfre_1 --out build/verilog/A_dfre_1.v --lib build/lib/iterflop_typ_1p20V_25C.lib

`timescale 1ns/1ps

// A_dfre_1 next state
`ifndef udp_A_dfre_1_next
`define udp_A_dfre_1_next
primitive A_dfre_1_next (int_next, D, DE, IQ);
	output int_next;
	input D, DE, IQ;

	table
	//	D DE IQ : int_next
		1 1  ?  : 1;
		1 ?  1  : 1;
		? 0  1  : 1;
		0 1  ?  : 0;
		0 ?  0  : 0;
		? 0  0  : 0;
	endtable
endprimitive
`endif

// A_dfre_1 state, loaded on a rising clock
`ifndef udp_A_dfre_1_state
`define udp_A_dfre_1_state
primitive A_dfre_1_state (q, notifier, clock, next, clear);
	output q;
	reg q;
	input notifier, clock, next, clear;

	table
	//	notifier clock next clear : q : q+
		// failed timing check
		*        ?     ?    ?     : ? : x;
		// control active
		?        ?     ?    1     : ? : 0;
		// load on a rising clock
		?        (01)  0    ?     : ? : 0;
		?        (01)  1    0     : ? : 1;
		?        (x1)  0    ?     : ? : 0;
		?        (x1)  1    0     : ? : 1;
		// keep where a clock to x cannot change the state
		?        (0x)  0    ?     : 0 : -;
		?        (0x)  1    0     : 1 : -;
		// keep on other clock edges
		?        n     ?    0     : ? : -;
		?        n     ?    ?     : 0 : -;
		// keep on next state changes
		?        ?     *    0     : ? : -;
		?        ?     *    ?     : 0 : -;
		// keep on control release
		?        ?     ?    (?0)  : ? : -;
		// keep where an unknown control agrees with the state
		?        ?     ?    (?x)  : 0 : -;
	endtable
endprimitive
`endif

`celldefine
module A_dfre_1 (Q, CLK, D, DE, RESET_B);

	output Q;
	input CLK, D, DE, RESET_B;
	reg notifier;
	wire int_state, int_next, int_clear;

	// function
	A_dfre_1_next (int_next, D, DE, int_state);
	not (int_clear, RESET_B);
	A_dfre_1_state (int_state, notifier, CLK, int_next, int_clear);
	buf (Q, int_state);

	// check conditions
	wire check_D, check_DE;
	assign check_D = (DE & RESET_B);
	assign check_DE = RESET_B;

	// timing
	specify
		(posedge CLK => (Q : D)) = (0.364405, 0.305029);
		(negedge RESET_B => (Q : 1'b0)) = 0.340913;
		$setuphold (posedge CLK &&& check_D, D &&& check_D, 0.213722, -0.123652, notifier);
		$setuphold (posedge CLK &&& check_DE, DE &&& check_DE, 0.168688, -0.107389, notifier);
		$recrem (posedge RESET_B, posedge CLK, -0.068999, 0.074003, notifier);
		$width (posedge CLK, 0.183285, 0, notifier);
		$width (negedge CLK, 0.207193, 0, notifier);
		$width (negedge RESET_B, 0.266957, 0, notifier);
	endspecify

endmodule
`endcelldefine
