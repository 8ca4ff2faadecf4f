`timescale 1ns / 1ps

// key value lines, one a line, in the file named by +parameters=
package model_parameters;

  function automatic string path();
    string name;
    if (!$value$plusargs("parameters=%s", name)) $fatal(1, "model: no +parameters=FILE");
    return name;
  endfunction

  function automatic real value(input string key);
    string file, line, name;
    real number;
    integer handle, count;
    file = path();
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "model: cannot read %s", file);
    while ($fgets(line, handle) > 0) begin
      count = $sscanf(line, "%s %f", name, number);
      if (count == 2 && name == key) begin
        $fclose(handle);
        return number;
      end
    end
    $fclose(handle);
    $fatal(1, "model: %s has no %s", file, key);
    return 0.0;
  endfunction

endpackage
