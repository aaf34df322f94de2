// Real-number model of the Morkey array: enrollment at typical, then unbiased power-ups at a corner.

module morkey_model;
  import morkey_cell_pkg::*;

  localparam int CELLS = 256;

  // PARAMETERS
  // Read from model.in in the run folder, one "name value" line each, in this order
  real    power_ups, seed;
  real    bias_bl, bias_blb;                       // nfet mV at typical, default code
  real    noise_corner;                            // nfet mV sigma of one unbiased power-up
  real    pull_up_typical, access_typical, flip_typical;
  real    pull_up_corner, access_corner, flip_corner;
  real    pull_down_pair [CELLS];                  // q-side delvto less qb-side, mV
  real    pull_up_pair   [CELLS];
  real    access_pair    [CELLS];

  // STATE
  real    x_typical [CELLS], x_corner [CELLS];
  bit     selected [CELLS], enrolled [CELLS];
  normal_source noise;

  // Tail probability of a unit normal, Q(z) = erfc(z / sqrt 2) / 2, with the Chebyshev fit of
  // erfc from Numerical Recipes (section 6.2), whose fractional error stays below 1.2e-7 in the tail
  function automatic real tail(input real z);
    real u, t, erfc;
    u = (z < 0.0 ? -z : z) / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.5 * u);
    erfc = t * $exp(-u * u - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418
           + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587
           + t * (-0.82215223 + t * 0.17087277)))))))));
    return z < 0.0 ? 1.0 - erfc / 2.0 : erfc / 2.0;
  endfunction

  function automatic real read_value(input integer file, input string expected);
    string name;
    real   value;
    if ($fscanf(file, "%s %f\n", name, value) != 2 || name != expected) begin
      $display("error: model.in has no %s where expected", expected);
      $fatal(1);
    end
    return value;
  endfunction

  integer file, count, errors, ones, select_count;
  bit     first, second;
  real    expected_errors, margin, smallest_margin, shift, shift_sum, shift_square;
  bit     read;

  initial begin
    // READ PARAMETERS
    file = $fopen("model.in", "r");
    if (file == 0) begin
      $display("error: no model.in");
      $fatal(1);
    end
    power_ups       = read_value(file, "power_ups");
    seed            = read_value(file, "seed");
    bias_bl         = read_value(file, "bias_bl");
    bias_blb        = read_value(file, "bias_blb");
    noise_corner    = read_value(file, "noise_corner");
    pull_up_typical = read_value(file, "pull_up_weight_typical");
    access_typical  = read_value(file, "access_weight_typical");
    flip_typical    = read_value(file, "flip_typical");
    pull_up_corner  = read_value(file, "pull_up_weight_corner");
    access_corner   = read_value(file, "access_weight_corner");
    flip_corner     = read_value(file, "flip_corner");
    for (int index = 0; index < CELLS; index++) begin
      count = $fscanf(file, "%f %f %f\n", pull_down_pair[index], pull_up_pair[index], access_pair[index]);
      if (count != 3) begin
        $display("error: model.in has %0d cells, not %0d", index, CELLS);
        $fatal(1);
      end
    end
    $fclose(file);
    noise = new(longint'(seed));

    // ENROLLMENT AT TYPICAL
    // Selected when the preference lies outside the bias on both sides. Enrollment is taken
    // noiseless, as the transistor enrollment that the model is compared with.
    select_count = 0;
    ones = 0;
    for (int index = 0; index < CELLS; index++) begin
      x_typical[index] = preference(pull_down_pair[index], pull_up_pair[index], access_pair[index],
                                   pull_up_typical, access_typical, flip_typical);
      x_corner[index]  = preference(pull_down_pair[index], pull_up_pair[index], access_pair[index],
                                   pull_up_corner, access_corner, flip_corner);
      first  = power_up(x_typical[index], bias_bl, 0.0);
      second = power_up(x_typical[index], -bias_blb, 0.0);
      selected[index] = first == second;
      enrolled[index] = first;
      if (selected[index]) begin
        select_count++;
        if (enrolled[index])
          ones++;
      end
    end

    // UNBIASED POWER-UPS AT THE CORNER
    errors = 0;
    for (int run = 0; run < int'(power_ups); run++)
      for (int index = 0; index < CELLS; index++)
        if (selected[index]) begin
          read = power_up(x_corner[index], 0.0, noise_corner * noise.draw());
          if (read != enrolled[index])
            errors++;
        end

    // MARGINS AND SHIFT
    expected_errors = 0.0;
    smallest_margin = 1.0e9;
    shift_sum = 0.0;
    shift_square = 0.0;
    for (int index = 0; index < CELLS; index++) begin
      shift = x_corner[index] - x_typical[index];
      shift_sum += shift;
      shift_square += shift * shift;
      if (selected[index]) begin
        margin = (enrolled[index] ? x_corner[index] : -x_corner[index]) / noise_corner;
        expected_errors += power_ups * tail(margin);
        if (margin < smallest_margin)
          smallest_margin = margin;
      end
    end

    // FIGURES
    $display("model_selected = %0d", select_count);
    $display("model_efficiency = %.4f", select_count / real'(CELLS));
    $display("model_ones_pct = %.2f", select_count > 0 ? 100.0 * ones / select_count : 0.0);
    $display("model_errors = %0d", errors);
    $display("model_expected_errors = %.3e", expected_errors);
    $display("model_margin_sigma = %.3f", smallest_margin);
    $display("model_shift_sigma_mv = %.3f",
             $sqrt(shift_square / CELLS - (shift_sum / CELLS) * (shift_sum / CELLS)));
    for (int index = 0; index < CELLS; index++)
      $display("cell %0d selected %0d enrolled %0d x_typical %.4f x_corner %.4f",
               index, selected[index], enrolled[index], x_typical[index], x_corner[index]);
    $finish;
  end

endmodule
