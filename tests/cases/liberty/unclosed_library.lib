library (nokit) {
  a : 1;
  cell (x) {
  }
