Abecurve trim selector block test
