/* the library group is never closed */
library (bad) {
    cell (inv) {
        area : 3.75;
    }
