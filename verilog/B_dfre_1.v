// Written by iterflop verilog; rebuild with: iterflop verilog B_dfre_1 --out build/verilog/B_dfre_1.v --lib build/lib/iterflop_typ_1p20V_25C.lib

`timescale 1ns/1ps

// B_dfre_1 next state
`ifndef udp_B_dfre_1_next
`define udp_B_dfre_1_next
primitive B_dfre_1_next (int_next, D, DE, IQ);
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

// B_dfre_1 state, loaded on a rising clock
`ifndef udp_B_dfre_1_state
`define udp_B_dfre_1_state
primitive B_dfre_1_state (q, notifier, clock, next, clear);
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
module B_dfre_1 (Q, Q_N, CLK, D, DE, RESET_B);

	output Q, Q_N;
	input CLK, D, DE, RESET_B;
	reg notifier;
	wire int_state, int_next, int_clear;

	// function
	B_dfre_1_next (int_next, D, DE, int_state);
	not (int_clear, RESET_B);
	B_dfre_1_state (int_state, notifier, CLK, int_next, int_clear);
	buf (Q, int_state);
	not (Q_N, int_state);

	// check conditions
	wire check_D, check_DE;
	assign check_D = (DE & RESET_B);
	assign check_DE = RESET_B;

	// timing
	specify
		(posedge CLK => (Q : D)) = (0.392421, 0.284359);
		(negedge RESET_B => (Q : 1'b0)) = 0.190105;
		(posedge CLK => (Q_N : D)) = (0.452201, 0.299672);
		(negedge RESET_B => (Q_N : 1'b1)) = 0.364819;
		$setuphold (posedge CLK &&& check_D, D &&& check_D, 0.292534, -0.18495, notifier);
		$setuphold (posedge CLK &&& check_DE, DE &&& check_DE, 0.332565, -0.204966, notifier);
		$recrem (posedge RESET_B, posedge CLK, 0.166186, -0.159931, notifier);
		$width (posedge CLK, 0.147426, 0, notifier);
		$width (negedge CLK, 0.426831, 0, notifier);
		$width (negedge RESET_B, 0.163862, 0, notifier);
	endspecify

endmodule
`endcelldefine
