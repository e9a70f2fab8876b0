    cell ("uxret_hv__inv_1") {
        area : 5.8608;
        pin ("A") {
            direction : "input";
        }
