// ----------------------------------------------------------------------------
// parameters.sv   model parameters read from the run's file
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

package parameters;

  // One "name value" pair a line, from the file named by +parameters=FILE.
  // A missing file or name stops the run, so no block ever runs on a default.
  function automatic real value(input string name);
    string path, line, key;
    real   number;
    int    file;

    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "model: no +parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() > 0 && line[0] != "#" && $sscanf(line, "%s %f", key, number) == 2 && key == name) begin
        $fclose(file);
        return number;
      end
    end
    $fclose(file);
    $fatal(1, "model: %s holds no %s", path, name);
    return 0.0;
  endfunction

  // Gaussian sample, Box-Muller on the shared seeded generator
  int seed = 1;

  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

endpackage
