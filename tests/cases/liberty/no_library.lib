/* nothing */
library (nokit);
