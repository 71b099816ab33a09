# Static control levels for the lane's codes, sourced by the lane scripts

level() { if (( $1 )); then echo hi; else echo lo; fi; }

# PI controls: Gray quadrant, reflected thermometer
pi_levels() {
  local code=$1 q k nq s1 s0 i out=""
  (( code >= 0 && code <= 127 )) || { echo "PI code $code out of range" >&2; return 1; }
  q=$((code >> 5)) k=$((code & 31))
  case $q in 0) s1=0 s0=0 ;; 1) s1=0 s0=1 ;; 2) s1=1 s0=1 ;; 3) s1=1 s0=0 ;; esac
  if (( q % 2 == 0 )); then nq=$k; else nq=$((32 - k)); fi
  out="$(level $s1) $(level $s0)"
  for ((i = 0; i < 32; i++)); do out+=" $(level $((i < nq)))"; done
  echo "$out"
}

# DAC controls: sign and magnitude, c6 first
dac_levels() {
  local code=$1 mag sign i out=""
  (( code >= -63 && code <= 63 )) || { echo "DAC code $code out of range" >&2; return 1; }
  if (( code < 0 )); then sign=1 mag=$((-code)); else sign=0 mag=$code; fi
  out=$(level $sign)
  for ((i = 5; i >= 0; i--)); do out+=" $(level $(((mag >> i) & 1)))"; done
  echo "$out"
}
