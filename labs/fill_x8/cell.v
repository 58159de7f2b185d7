// swarl_fill_x8: filler, no logic and no signal ports
module swarl_fill_x8 ();
endmodule
