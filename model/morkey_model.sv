// Real-number model of the Morkey array: enrollments at typical, then unbiased power-ups at a corner.

module morkey_model;
  import morkey_cell_pkg::*;

  localparam int CELLS = 256;
  localparam int MOST_ENROLLMENTS = 64;

  // PARAMETERS
  // Read from model.in in the run folder, one "name value" line each, in this order
  real    power_ups, seed, enrollments;
  real    bias_bl, bias_blb;                       // nfet mV at typical, default code
  real    noise_typical;                           // nfet mV sigma of one enrollment read
  real    noise_corner;                            // nfet mV sigma of one unbiased power-up
  real    pull_up_typical, access_typical, flip_typical;
  real    pull_up_corner, access_corner, flip_corner;
  real    pull_down_pair [CELLS];                  // q-side delvto less qb-side, mV
  real    pull_up_pair   [CELLS];
  real    access_pair    [CELLS];

  // STATE
  real    x_typical [CELLS], x_corner [CELLS];
  bit     selected [CELLS], enrolled [CELLS];
  normal_source enrollment_noise, read_noise;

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

  // ENROLLMENT
  // Selected when both biased reads agree; the enrolled value is the first read
  task automatic enroll(input real noise);
    bit first, second;
    for (int index = 0; index < CELLS; index++) begin
      first  = power_up(x_typical[index], bias_bl, noise * enrollment_noise.draw());
      second = power_up(x_typical[index], -bias_blb, noise * enrollment_noise.draw());
      selected[index] = first == second;
      enrolled[index] = first;
    end
  endtask

  // UNBIASED POWER-UPS AT THE CORNER
  // Errors, expected errors and the smallest margin in noise sigmas of the selected cells
  task automatic power_ups_at_corner(output real errors, output real expected, output real smallest,
                                     output int count, output int ones);
    real margin, p;
    errors = 0.0;
    expected = 0.0;
    smallest = 1.0e9;
    count = 0;
    ones = 0;
    for (int index = 0; index < CELLS; index++)
      if (selected[index]) begin
        count++;
        if (enrolled[index])
          ones++;
        margin = (enrolled[index] ? x_corner[index] : -x_corner[index]) / noise_corner;
        p = tail(margin);
        expected += power_ups * p;
        errors += read_noise.errors(power_ups, p);
        if (margin < smallest)
          smallest = margin;
      end
  endtask

  integer file, count;
  int     select_count, ones, noisy_count, noisy_ones;
  real    errors, expected_errors, smallest_margin;
  real    noisy_errors, noisy_expected, noisy_margin;
  real    worst_errors, worst_expected, worst_margin;
  real    shift, shift_sum, shift_square;

  initial begin
    // READ PARAMETERS
    file = $fopen("model.in", "r");
    if (file == 0) begin
      $display("error: no model.in");
      $fatal(1);
    end
    power_ups       = read_value(file, "power_ups");
    seed            = read_value(file, "seed");
    enrollments     = read_value(file, "enrollments");
    bias_bl         = read_value(file, "bias_bl");
    bias_blb        = read_value(file, "bias_blb");
    noise_typical   = read_value(file, "noise_typical");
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
    if (enrollments < 1.0 || enrollments > MOST_ENROLLMENTS || noise_corner <= 0.0 || noise_typical < 0.0) begin
      $display("error: model.in asks for %0.0f enrollments with noise %f and %f mV", enrollments, noise_typical,
               noise_corner);
      $fatal(1);
    end
    enrollment_noise = new(longint'(seed));
    read_noise = new(longint'(seed) + 64'd1000003);

    for (int index = 0; index < CELLS; index++) begin
      x_typical[index] = preference(pull_down_pair[index], pull_up_pair[index], access_pair[index],
                                   pull_up_typical, access_typical, flip_typical);
      x_corner[index]  = preference(pull_down_pair[index], pull_up_pair[index], access_pair[index],
                                   pull_up_corner, access_corner, flip_corner);
    end

    // NOISY ENROLLMENTS
    // Each enrollment reads both passes with the noise of typical, as on silicon. The
    // error figures are the worst of them.
    worst_errors = 0.0;
    worst_expected = 0.0;
    worst_margin = 1.0e9;
    for (int enrollment = 1; enrollment <= int'(enrollments); enrollment++) begin
      enroll(noise_typical);
      power_ups_at_corner(noisy_errors, noisy_expected, noisy_margin, noisy_count, noisy_ones);
      $display("enrollment %0d selected %0d errors %0.0f expected %.3e margin_sigma %.3f",
               enrollment, noisy_count, noisy_errors, noisy_expected, noisy_margin);
      if (noisy_errors > worst_errors)
        worst_errors = noisy_errors;
      if (noisy_expected > worst_expected)
        worst_expected = noisy_expected;
      if (noisy_margin < worst_margin)
        worst_margin = noisy_margin;
    end

    // NOISELESS ENROLLMENT
    // The transistor enrollment that the model's e is compared with is noiseless
    enroll(0.0);
    power_ups_at_corner(errors, expected_errors, smallest_margin, select_count, ones);

    // SHIFT
    shift_sum = 0.0;
    shift_square = 0.0;
    for (int index = 0; index < CELLS; index++) begin
      shift = x_corner[index] - x_typical[index];
      shift_sum += shift;
      shift_square += shift * shift;
    end

    // FIGURES
    $display("model_selected = %0d", select_count);
    $display("model_efficiency = %.4f", select_count / real'(CELLS));
    $display("model_ones_pct = %.2f", select_count > 0 ? 100.0 * ones / select_count : 0.0);
    $display("model_errors = %0.0f", worst_errors);
    $display("model_expected_errors = %.3e", worst_expected);
    $display("model_margin_sigma = %.3f", worst_margin);
    $display("model_noiseless_errors = %0.0f", errors);
    $display("model_noiseless_expected_errors = %.3e", expected_errors);
    $display("model_noiseless_margin_sigma = %.3f", smallest_margin);
    $display("model_shift_sigma_mv = %.3f",
             $sqrt(shift_square / CELLS - (shift_sum / CELLS) * (shift_sum / CELLS)));
    for (int index = 0; index < CELLS; index++)
      $display("cell %0d selected %0d enrolled %0d x_typical %.4f x_corner %.4f",
               index, selected[index], enrolled[index], x_typical[index], x_corner[index]);
    $finish;
  end

endmodule
