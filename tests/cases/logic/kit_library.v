// Made-up cell library in the kit's layout, with one cell given twice

// type: inv
`timescale 1ns/10ps
`celldefine
module kit_inv (Y, A);
	output Y;
	input A;
	not (Y, A);
endmodule
`endcelldefine

// type: buf
`timescale 1ns/10ps
`celldefine
module kit_buf (X, A);
	output X;
	input A;
	buf (X, A);
endmodule
`endcelldefine

// type: buf
`timescale 1ns/10ps
`celldefine
module kit_buf (X, A);
	output X;
	input A;
	buf (X, A);
endmodule
`endcelldefine
