// a cell whose specify block never ends
module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
	specify
		(A => Y) = (0.0,0.0);
endmodule
