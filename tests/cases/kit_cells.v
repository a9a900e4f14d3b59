// Modules for the kit reader tests

module kit_nand2 (Y, A, B);
	output Y;
	input A, B;
	nand (Y, A, B);
endmodule

module kit_undeclared (Y, A, B);
	output Y;
	input A;
	and (Y, A, B);
endmodule
