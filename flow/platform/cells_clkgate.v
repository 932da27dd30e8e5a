// ----------------------------------------------------------------------------
// cells_clkgate.v  clock gate of the rhbd platform
// ----------------------------------------------------------------------------
// rhbd has no latch-based clock gate cell. A gate mapped here becomes a plain
// AND, which is glitch-free only while E changes with CK low, so a design
// that needs clock gating must wait for a gate cell.

module OPENROAD_CLKGATE (CK, E, GCK);
  input  CK;
  input  E;
  output GCK;

  assign GCK = CK & E;
endmodule
