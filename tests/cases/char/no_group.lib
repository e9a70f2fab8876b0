    pin ("A") {
        direction : "input";
    }
