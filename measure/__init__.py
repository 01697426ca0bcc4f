"""munsdm measurement code: figures that the benches print."""
