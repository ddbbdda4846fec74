* The cells of bench isolbox
