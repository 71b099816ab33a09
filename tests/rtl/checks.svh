// Pass and fail counts shared by the testbenches.
int passed = 0;
int failed = 0;

task automatic check(input string name, input bit condition);
  if (condition) begin
    passed++;
  end else begin
    failed++;
    $display("FAIL %s", name);
  end
endtask

task automatic report(input string bench);
  $display("%0d passed, %0d failed", passed, failed);
  if (failed != 0) $fatal(1, "%s failed", bench);
  $finish;
endtask
