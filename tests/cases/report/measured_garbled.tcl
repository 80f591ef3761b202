garbled {
