# Shared by the shell tests: check NAME COMMAND runs COMMAND and counts a pass or a failure.
passed=0 failed=0

check() {
  if eval "$2"; then
    passed=$((passed + 1)); echo "pass $1"
  else
    failed=$((failed + 1)); echo "FAIL $1"
  fi
}
