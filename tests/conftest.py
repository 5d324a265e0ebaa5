# imported first, so that its one-thread settings reach numpy before any test loads it
import hyaline_loop  # noqa: F401
