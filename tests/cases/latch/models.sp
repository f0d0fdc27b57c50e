* The switch flip-flops use behavioural sources only and need no models.
