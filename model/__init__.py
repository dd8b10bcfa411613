"""Real-number model of the channel, its Icarus benches and its measurement."""
