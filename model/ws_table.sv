// Tabulated function of one or two variables, read from a block run's table file.
// File layout: "nx ny", the nx x-points, the ny y-points, then ny rows of nx values
// (ny = 1 for a function of one variable). Lookups interpolate linearly and hold the end
// values outside the grid. An evenly spaced grid is indexed directly, since a search on every
// model step is most of the model's run time in Icarus.
module ws_table #(
    parameter int MAX_POINTS = 8192
) ();

  int  nx = 0;
  int  ny = 0;
  real xs     [0:MAX_POINTS-1];
  real ys     [0:MAX_POINTS-1];
  real values [0:MAX_POINTS-1];
  bit  even_x = 1'b0;
  bit  even_y = 1'b0;

  // READING
  task automatic load(input string path);
    int  file;
    int  count;
    real number;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open table %s", path);
    count = $fscanf(file, "%d %d", nx, ny);
    if (count != 2 || nx < 2 || ny < 1 || nx * ny > MAX_POINTS)
      $fatal(1, "bad table size in %s", path);
    for (int index = 0; index < nx; index++) begin
      if ($fscanf(file, "%f", number) != 1) $fatal(1, "short x grid in %s", path);
      xs[index] = number;
      if (index > 0 && xs[index] <= xs[index-1]) $fatal(1, "x grid not rising in %s", path);
    end
    for (int index = 0; index < ny; index++) begin
      if ($fscanf(file, "%f", number) != 1) $fatal(1, "short y grid in %s", path);
      ys[index] = number;
      if (index > 0 && ys[index] <= ys[index-1]) $fatal(1, "y grid not rising in %s", path);
    end
    for (int index = 0; index < nx * ny; index++) begin
      if ($fscanf(file, "%f", number) != 1) $fatal(1, "short value list in %s", path);
      values[index] = number;
    end
    if ($fscanf(file, "%f", number) == 1) $fatal(1, "values left over in %s", path);
    $fclose(file);
    even_x = evenly_spaced(1'b1, nx);
    even_y = ny > 1 && evenly_spaced(1'b0, ny);
  endtask

  function automatic bit evenly_spaced(input bit on_x, input int count);
    real first;
    real spacing;
    first   = on_x ? xs[0] : ys[0];
    spacing = ((on_x ? xs[count-1] : ys[count-1]) - first) / (count - 1);
    for (int index = 1; index < count; index++)
      if (((on_x ? xs[index] : ys[index]) - first - index * spacing) > 1.0e-6 * spacing ||
          ((on_x ? xs[index] : ys[index]) - first - index * spacing) < -1.0e-6 * spacing)
        return 1'b0;
    return 1'b1;
  endfunction

  // INTERPOLATION
  function automatic int bracket(input real point, input int count, input bit on_x);
    int  low;
    int  high;
    real first;
    real last;
    if (on_x ? even_x : even_y) begin
      first = on_x ? xs[0] : ys[0];
      last  = on_x ? xs[count-1] : ys[count-1];
      low   = $rtoi((point - first) / (last - first) * (count - 1));
      return low < 0 ? 0 : (low > count - 2 ? count - 2 : low);
    end
    low  = 0;
    high = count - 1;
    while (high - low > 1) begin
      int middle;
      middle = (low + high) / 2;
      if ((on_x ? xs[middle] : ys[middle]) <= point) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  function automatic real fraction(input real point, input real low, input real high);
    real part;
    part = (point - low) / (high - low);
    return part < 0.0 ? 0.0 : (part > 1.0 ? 1.0 : part);
  endfunction

  function automatic real at(input real x, input real y = 0.0);
    int  column;
    int  row;
    real across;
    real down;
    real lower;
    real upper;
    column = bracket(x, nx, 1'b1);
    across = fraction(x, xs[column], xs[column+1]);
    if (ny == 1)
      return values[column] + across * (values[column+1] - values[column]);
    row   = bracket(y, ny, 1'b0);
    down  = fraction(y, ys[row], ys[row+1]);
    lower = values[row*nx+column] + across * (values[row*nx+column+1] - values[row*nx+column]);
    upper = values[(row+1)*nx+column]
          + across * (values[(row+1)*nx+column+1] - values[(row+1)*nx+column]);
    return lower + down * (upper - lower);
  endfunction

endmodule
