// swarl_fill_x4: filler, no logic and no signal ports
module swarl_fill_x4 ();
endmodule
