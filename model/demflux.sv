// Demflux channel

module demflux (
    input  logic tick,
    input  real  t_s,        // start of the step
    input  real  h_ext_g,
    output real  vout_v,     // across Rsense
    output real  strap_a,
    output real  int_v       // integrator output about VMID
);
    real phase1, gap1, phase2, gap2;
    real bridge_v, amp_in_v, amp_out_v, int_in_v, int_on, drive_v, held_on;

    // clock phases
    clockgen clock (.t_s, .phase1, .gap1, .phase2, .gap2);

    // forward path
    amr_bridge bridge (.h_ext_g, .strap_a, .v_out(bridge_v));
    chopper #(.HOLD(1)) chop_in (.phase1, .gap1, .phase2, .gap2, .in_v(bridge_v), .out_v(amp_in_v), .on(held_on));
    bridge_amp amp (.tick, .in_v(amp_in_v), .out_v(amp_out_v));
    chopper #(.HOLD(0)) chop_out (.phase1, .gap1, .phase2, .gap2, .in_v(amp_out_v), .out_v(int_in_v), .on(int_on));
    loop_filter integrator (.tick, .in_v(int_in_v), .on(int_on), .out_v(int_v));

    // strap feedback
    strap_driver driver (.in_v(int_v), .out_v(drive_v));
    strap strap_rl (.tick, .in_v(drive_v), .i_a(strap_a), .sense_v(vout_v));
endmodule
