
time_unit : "1ns";
library (nokit) {
}
