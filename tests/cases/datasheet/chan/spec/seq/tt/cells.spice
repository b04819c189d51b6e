* The cells of bench seq
