// swarl_fill_x1: filler, no logic and no signal ports
module swarl_fill_x1 ();
endmodule
