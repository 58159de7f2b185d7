// swarl_tap: well and substrate tap, no logic and no signal ports
module swarl_tap ();
endmodule
