module tusk_channel_rn #(
    parameter real STEP_NS = 0.1
) (
    input  logic tick,
    input  logic d,
    input  real  vhs,
    output real  row
);

  // tables, delays and grids of one corner, chosen by a define of its name:
  // TUSK_CORNER_SS_COLD, _FF_COLD, _SF_HOT or _FS_HOT, and tt without one
`ifdef TUSK_CORNER_SS_COLD
  `include "tusk_channel_rn_params_ss_cold.svh"
`elsif TUSK_CORNER_FF_COLD
  `include "tusk_channel_rn_params_ff_cold.svh"
`elsif TUSK_CORNER_SF_HOT
  `include "tusk_channel_rn_params_sf_hot.svh"
`elsif TUSK_CORNER_FS_HOT
  `include "tusk_channel_rn_params_fs_hot.svh"
`else
  `include "tusk_channel_rn_params_tt.svh"
`endif

  localparam real ROW_OHM = 20.0;
  localparam real ROW_FARAD = 100e-12;
  localparam real STEP_SECONDS = STEP_NS * 1e-9;
  localparam real HALF_STEP_OHM = STEP_SECONDS / (2.0 * ROW_FARAD);
  localparam real REST_VOLT = 1e-4;
  localparam real REST_AMPERE = 1e-5;

  // vhs within the grid, as a row index and a weight towards the next row
  function automatic integer supply_index(input real supply);
    real place;
    place = (supply - VHS_FIRST) / VHS_STEP;
    if (place <= 0.0) return 0;
    if (place >= VHS_POINTS - 1) return VHS_POINTS - 2;
    return $rtoi(place);
  endfunction

  function automatic real supply_weight(input real supply);
    real place;
    place = (supply - VHS_FIRST) / VHS_STEP - supply_index(supply);
    if (place < 0.0) return 0.0;
    if (place > 1.0) return 1.0;
    return place;
  endfunction

  // device current at the drain grid point k vhs / DRAIN_STEPS
  // The pmos current flows from vhs into out and the nmos current from out
  // to ground, both positive.
  function automatic real grid_current(input logic pull_up, input real supply, input integer drain_index);
    integer vhs_index;
    real weight;
    vhs_index = supply_index(supply);
    weight = supply_weight(supply);
    if (pull_up)
      return (1.0 - weight) * pmos_point(vhs_index, drain_index) + weight * pmos_point(vhs_index + 1, drain_index);
    return (1.0 - weight) * nmos_point(vhs_index, drain_index) + weight * nmos_point(vhs_index + 1, drain_index);
  endfunction

  // distance of the grid point from the load line out = start + r i, with i charging the line
  function automatic real load_line_gap(input logic pull_up, input real supply, input real start,
                                        input real resistance, input integer drain_index);
    real out, current;
    out = supply * drain_index / DRAIN_STEPS;
    current = grid_current(pull_up, supply, drain_index);
    return out - start - resistance * (pull_up ? current : -current);
  endfunction

  // implicit step
  // The trapezoidal step gives row_next = row + h (i_now + i_next) with
  // h = dt / 2C, and the drain sits at out = row_next + 20 i_next, so
  // out = start + (20 + h) i_next with start = row + h i_now. The gap to
  // that line rises with out for either device, so a bisection over the
  // grid finds the segment where it changes sign, and the line and the
  // straight segment of the curve meet at one point inside it.
  function automatic real charging_current(input logic pull_up, input real supply, input real start);
    real resistance, low_gap, high_gap, out;
    integer low, high, middle;
    resistance = ROW_OHM + HALF_STEP_OHM;
    low = 0;
    high = DRAIN_STEPS;
    low_gap = load_line_gap(pull_up, supply, start, resistance, low);
    high_gap = load_line_gap(pull_up, supply, start, resistance, high);

    // a line beyond a rail goes back to it through the resistance alone
    if (low_gap >= 0.0) return -start / resistance;
    if (high_gap <= 0.0) return (supply - start) / resistance;

    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (load_line_gap(pull_up, supply, start, resistance, middle) > 0.0) high = middle;
      else low = middle;
    end
    low_gap = load_line_gap(pull_up, supply, start, resistance, low);
    high_gap = load_line_gap(pull_up, supply, start, resistance, high);
    out = supply * (low - low_gap / (high_gap - low_gap)) / DRAIN_STEPS;
    return (out - start) / resistance;
  endfunction

  // turn-on delay after an edge of d, in ticks
  function automatic integer delay_ticks(input logic rising, input real supply);
    integer vhs_index;
    real weight, delay;
    vhs_index = supply_index(supply);
    weight = supply_weight(supply);
    if (rising)
      delay = (1.0 - weight) * delay_rise_ns(vhs_index) + weight * delay_rise_ns(vhs_index + 1);
    else
      delay = (1.0 - weight) * delay_fall_ns(vhs_index) + weight * delay_fall_ns(vhs_index + 1);
    return $rtoi(delay / STEP_NS + 0.5);
  endfunction

  // the output pair follows d after its delay
  // The pair powers up pulling down with the row line at 0 V. A pulse on d
  // shorter than the delay is swallowed.
  bit pulling_up;
  int waited;
  real current;

  always @(posedge tick) begin
    if (d == !pulling_up) begin
      if (waited + 1 >= delay_ticks(d, vhs)) begin
        pulling_up <= d;
        waited <= 0;
      end else begin
        waited <= waited + 1;
      end
    end else begin
      waited <= 0;
    end
  end

  // row line
  // Stepping stops while the line rests at the rail that it is pulled to,
  // which keeps four channels cheap in long logic runs.
  always @(posedge tick) begin : row_step
    real rail, start, next_current;
    rail = pulling_up ? vhs : 0.0;
    if (!(row - rail < REST_VOLT && rail - row < REST_VOLT && current < REST_AMPERE && -current < REST_AMPERE)) begin
      start = row + HALF_STEP_OHM * current;
      next_current = charging_current(pulling_up, vhs, start);
      current <= next_current;
      row <= row + HALF_STEP_OHM * (current + next_current);
    end
  end

endmodule
