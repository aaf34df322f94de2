// Power-up decision of a Morkey cell, in nfet millivolts, and the model's random numbers.

package morkey_cell_pkg;

  // PREFERENCE FOR A ONE
  // x = dVn + g_p dVp + g_a dVa + s, each pair difference taken as the q-side device less the qb-side one
  function automatic real preference(input real pull_down, input real pull_up, input real access,
                                     input real pull_up_weight, input real access_weight,
                                     input real flip);
    return pull_down + pull_up_weight * pull_up + access_weight * access + flip;
  endfunction

  // POWER-UP
  // The bias is +b_BL in pass BL, -b_BLB in pass BLB and 0 in the key read
  function automatic bit power_up(input real x, input real bias, input real noise);
    return x + bias + noise > 0.0;
  endfunction

  // RANDOM NUMBERS
  // xorshift64* streams, so the model gives the same draws under Verilator and Icarus
  class normal_source;
    longint unsigned state;

    function new(input longint unsigned seed);
      state = seed ^ 64'h9E37_79B9_7F4A_7C15;
      if (state == 0)
        state = 64'h2545_F491_4F6C_DD1D;
    endfunction

    function real uniform();
      longint unsigned scrambled;
      state = state ^ (state >> 12);
      state = state ^ (state << 25);
      state = state ^ (state >> 27);
      scrambled = state * 64'h2545_F491_4F6C_DD1D;
      // 53 bits into (0, 1), never 0, so the logarithm below stays finite
      return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller, one draw of unit sigma
    function real draw();
      real radius, angle;
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 6.283185307179586 * uniform();
      return radius * $cos(angle);
    endfunction

    // ERRORS OF ONE CELL
    // The count of reads against the enrolled value in trials power-ups of error probability p,
    // drawn from its binomial law rather than by one draw a power-up: Poisson by inversion
    // below a mean of 30, where p stays under 3e-5, and the normal law above, where a count of
    // zero has a probability below 1e-13.
    function real errors(input real trials, input real p);
      real mean, term, sum, u, count;
      mean = trials * p;
      if (mean < 30.0) begin
        u = uniform();
        count = 0.0;
        term = $exp(-mean);
        sum = term;
        while (u > sum && count < trials && (count < mean || term > 1.0e-17)) begin
          count += 1.0;
          term = term * mean / count;
          sum += term;
        end
        return count;
      end
      count = $floor(mean + $sqrt(mean * (1.0 - p)) * draw() + 0.5);
      return count < 0.0 ? 0.0 : count > trials ? trials : count;
    endfunction
  endclass

endpackage
