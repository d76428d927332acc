* The cells of bench cal
