// checks.svh: the logic benches' check accounting. Every check prints one line that benches/logic.py
// reads:  CHECK <case> <check> PASS|FAIL <detail>;  a run ends with  CASE <case> END checks=N failed=M.
// A run that ends without that line (a crash, a time-out, $fatal) is an unfinished run and fails.
string case_name = "none";
int n_checks = 0;
int n_failed = 0;

task automatic check(input string name, input bit ok, input string detail);
  n_checks++;
  if (ok) $display("CHECK %s %s PASS %s", case_name, name, detail);
  else begin
    n_failed++;
    $display("CHECK %s %s FAIL %s", case_name, name, detail);
  end
endtask

task automatic case_end();
  $display("CASE %s END checks=%0d failed=%0d", case_name, n_checks, n_failed);
  $finish;
endtask
