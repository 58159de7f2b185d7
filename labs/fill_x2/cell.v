// swarl_fill_x2: filler, no logic and no signal ports
module swarl_fill_x2 ();
endmodule
